`timescale 1ns / 1ps

// self-checking bench: the test-mode controller driving the regulator's real-number model
module ctrl_bench;
  localparam logic [15:0] KEY = 16'hB47E;
  localparam logic [3:0] NORMAL = 4'b0000;
  localparam logic [3:0] BYPASS = 4'b0101;
  localparam logic [3:0] OBSERVE = 4'b0111;
  localparam int STEP = 12;
  localparam real PERIOD_NS = 100.0;

  logic tclk = 1'b0, tsel = 1'b0, tdi = 1'b0, por_n = 1'b1;
  logic tdo, amp_off, clamp, div_open, ref_obs, vcore_ok, en;
  logic tester_on;
  real  vin, iload, tester_v, vout, atest;

  bantel_ctrl ctrl (
    .tclk(tclk), .tsel(tsel), .tdi(tdi), .por_n(por_n), .vcore_ok(vcore_ok), .tdo(tdo),
    .amp_off(amp_off), .clamp(clamp), .div_open(div_open), .ref_obs(ref_obs)
  );

  bantel regulator (
    .vin(vin), .iload(iload), .cload(100.0e-12), .en(en),
    .amp_off(amp_off), .clamp(clamp), .div_open(div_open), .ref_obs(ref_obs),
    .tester_on(tester_on), .tester_v(tester_v),
    .vout(vout), .vcore_ok(vcore_ok), .atest(atest)
  );

  // tester clock, which the tester may stop
  logic clock_on = 1'b1;
  always #(PERIOD_NS / 2) if (clock_on) tclk = !tclk;

  // clock count of every change on the four lines
  int cycle = 0;
  always @(posedge tclk) cycle++;

  int count = 0;
  int changes[1024];
  int kinds[1024];

  task automatic record(input int line, input logic value);
    changes[count] = cycle;
    kinds[count] = 2 * line + value;
    count++;
  endtask

  always @(amp_off)  if ($time > 0) record(0, amp_off);
  always @(clamp)    if ($time > 0) record(1, clamp);
  always @(div_open) if ($time > 0) record(2, div_open);
  always @(ref_obs)  if ($time > 0) record(3, ref_obs);

  function automatic string change_name(input int kind);
    case (kind / 2)
      0: return $sformatf("amp_off=%0d", kind % 2);
      1: return $sformatf("clamp=%0d", kind % 2);
      2: return $sformatf("div_open=%0d", kind % 2);
      default: return $sformatf("ref_obs=%0d", kind % 2);
    endcase
  endfunction

  int checks = 0, failures = 0;

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // frames: data changes on the falling edge, the controller samples on the rising edge
  task automatic send(input logic [15:0] value, input int bits, input bit cut_select = 0);
    @(negedge tclk);
    tsel = 1'b1;
    for (int bit_index = bits - 1; bit_index >= 0; bit_index--) begin
      tdi = value[bit_index];
      @(negedge tclk);
    end
    tsel = 1'b0;
    tdi = 1'b0;
    repeat (2) @(negedge tclk);
  endtask

  task automatic unlock_and_set(input logic [3:0] code);
    send(KEY, 16);
    check(tdo === 1'b1, "tdo high once the key is taken");
    send({12'b0, code}, 4);
  endtask

  task automatic expect_lines(input logic [3:0] lines, input string what);
    check({ref_obs, div_open, clamp, amp_off} === lines,
          $sformatf("%s: lines {ref_obs, div_open, clamp, amp_off} = %b, expected %b", what,
                    {ref_obs, div_open, clamp, amp_off}, lines));
  endtask

  // the order of the changes recorded since mark, and at least STEP clocks between them
  task automatic expect_order(input int mark, input string order, input string what);
    string seen;
    seen = "";
    for (int index = mark; index < count; index++) begin
      if (index == mark) seen = change_name(kinds[index]);
      else seen = {seen, " ", change_name(kinds[index])};
      if (index > mark)
        check(changes[index] - changes[index - 1] >= STEP,
              $sformatf("%s: %0d clocks between %s and %s", what, changes[index] - changes[index - 1],
                        change_name(kinds[index - 1]), change_name(kinds[index])));
    end
    check(seen == order, $sformatf("%s: changes \"%s\", expected \"%s\"", what, seen, order));
  endtask

  task automatic settle(input int clocks);
    repeat (clocks) @(negedge tclk);
  endtask

  function automatic logic regulating();
    return vout >= 1.152 && vout <= 1.248;
  endfunction

  int mark;

  initial begin
    vin = 3.3;
    iload = 1.0e-3;
    tester_on = 1'b0;
    tester_v = 1.2;
    en = 1'b0;

    // start
    #1000 en = 1'b1;
    #100000;
    check(regulating(), $sformatf("regulating after enable, VOUT %.4f V", vout));
    check(vcore_ok === 1'b1, "vcore_ok high after start");
    expect_lines(4'b0000, "after start");

    // frames that must change nothing
    mark = count;
    send(KEY ^ 16'h0001, 16);
    send({12'b0, BYPASS}, 4);
    settle(4 * STEP);
    expect_lines(4'b0000, "wrong key");
    send(KEY >> 1, 15);
    send({12'b0, BYPASS}, 4);
    settle(4 * STEP);
    expect_lines(4'b0000, "key cut short by one bit");
    send(KEY >> 8, 8);
    send({12'b0, BYPASS}, 4);
    settle(4 * STEP);
    expect_lines(4'b0000, "select dropped in the middle of the key");
    send(KEY, 16);
    send({13'b0, BYPASS[3:1]}, 3);
    send({12'b0, BYPASS}, 4);
    settle(4 * STEP);
    expect_lines(4'b0000, "mode frame cut short, then a mode frame without the key");
    unlock_and_set(4'b1111);
    settle(4 * STEP);
    expect_lines(4'b0000, "unknown mode code");
    check(tdo === 1'b0, "tdo low and locked after an unknown code");
    check(count == mark, "no line moved on any refused frame");
    check(regulating(), $sformatf("still regulating after the refused frames, VOUT %.4f V", vout));

    // entry to bypass with the tester at 1.30 V
    tester_v = 1.30;
    tester_on = 1'b1;
    settle(20);
    mark = count;
    unlock_and_set(BYPASS);
    settle(5 * STEP);
    expect_order(mark, "amp_off=1 clamp=1 div_open=1", "bypass entry");
    expect_lines(4'b0111, "bypass");
    check(tdo === 1'b0, "tdo low once the entry has finished");

    // reference observe
    mark = count;
    unlock_and_set(OBSERVE);
    settle(3 * STEP);
    expect_order(mark, "ref_obs=1", "reference observe");
    check(atest > 0.9 && atest < 1.1, $sformatf("ATEST carries the reference, %.4f V", atest));

    // the forced sweep, clock stopped
    clock_on = 1'b0;
    for (int step = 0; step <= 42; step++) begin
      tester_v = 0.90 + 0.01 * step;
      #2000;
      check(vout == tester_v, $sformatf("VCORE follows the tester at %.2f V", tester_v));
    end
    expect_lines(4'b1111, "after the forced sweep with the clock stopped");
    clock_on = 1'b1;

    // core reset in bypass at 0.9 V and 3.6 V
    tester_v = 0.90;
    vin = 3.6;
    settle(STEP);
    mark = count;
    por_n = 1'b0;
    #1000 por_n = 1'b1;
    settle(4 * STEP);
    check(count == mark, "a core reset in bypass moves no line");
    expect_lines(4'b1111, "after a core reset at VCORE 0.9 V, VIN 3.6 V");
    check(vcore_ok === 1'b1, "vcore_ok stays high at 0.9 V");
    check(vout == 0.90, "the tester still holds VCORE at 0.9 V");

    // EN pulse in bypass at 0.9 V
    mark = count;
    en = 1'b0;
    #5000 en = 1'b1;
    #20000;
    check(count == mark, "an EN pulse in bypass moves no line");
    check(vcore_ok === 1'b1, "vcore_ok stays high through an EN pulse at 0.9 V");
    check(regulator.armed === 1'b1 && regulator.clamp_on === 1'b1 && regulator.amp_on === 1'b0,
          "the macro stays in bypass after an EN pulse, pass device held off");
    expect_lines(4'b1111, "after an EN pulse at VCORE 0.9 V");
    check(vout == 0.90, "the tester still holds VCORE at 0.9 V after the EN pulse");

    // exit with the tester back at 1.30 V
    tester_v = 1.30;
    vin = 3.3;
    settle(20);
    mark = count;
    unlock_and_set(NORMAL);
    settle(6 * STEP);
    expect_order(mark, "ref_obs=0 div_open=0 amp_off=0 clamp=0", "bypass exit");
    expect_lines(4'b0000, "normal after the exit");
    tester_on = 1'b0;
    #50000;
    check(regulating(), $sformatf("regulating 50 us after the tester lets go, VOUT %.4f V", vout));

    // VCORE collapse in bypass: the tester lets go with the lines asserted
    tester_v = 1.30;
    tester_on = 1'b1;
    settle(20);
    unlock_and_set(BYPASS);
    settle(4 * STEP);
    expect_lines(4'b0111, "bypass before the collapse");
    clock_on = 1'b0;
    tester_on = 1'b0;
    wait (vcore_ok === 1'b0);
    #10;
    expect_lines(4'b0000, "lines reset by vcore_ok as VCORE collapses");
    #100000;
    check(regulating(), $sformatf("regulating again after the collapse, VOUT %.4f V", vout));
    check(vcore_ok === 1'b1, "vcore_ok back after the collapse");
    clock_on = 1'b1;
    settle(4 * STEP);
    expect_lines(4'b0000, "normal after the collapse, with the clock running again");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a stuck bench fails rather than hangs
  initial begin
    #5ms;
    $display("ctrl_bench: timed out");
    $fatal(1);
  end
endmodule
