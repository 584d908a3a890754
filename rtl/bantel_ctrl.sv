// Test-mode controller of the Bantel regulator, on the core supply (VCORE).
module bantel_ctrl #(
  parameter logic [15:0] KEY = 16'hB47E,
  // 12 cycles at the highest tclk of 10 MHz keep every step at least 1 us apart
  parameter int unsigned STEP_CYCLES = 12
) (
  input  logic tclk,
  input  logic tsel,
  input  logic tdi,
  input  logic por_n,
  input  logic vcore_ok,
  output logic tdo,
  output logic amp_off,
  output logic clamp,
  output logic div_open,
  output logic ref_obs
);

  localparam logic [3:0] CODE_NORMAL  = 4'b0000;
  localparam logic [3:0] CODE_BYPASS  = 4'b0101;
  localparam logic [3:0] CODE_OBSERVE = 4'b0111;

  typedef enum logic [1:0] {TARGET_NORMAL, TARGET_BYPASS, TARGET_OBSERVE} target_t;

  // outputs of each state, in the order {ref_obs, div_open, clamp, amp_off}
  typedef enum logic [2:0] {
    NORMAL,      // 0000
    AMP_OFF,     // 0001  entry: amplifier off
    CLAMPED,     // 0011  entry: pass gate pulled to VIN; exit: divider closed
    BYPASS,      // 0111  divider open
    OBSERVE,     // 1111  reference on ATEST
    AMP_ON       // 0010  exit: amplifier back on, clamp released last
  } state_t;

  // serial port
  // A core reset clears a frame in progress and the unlock, but never the mode: the mode
  // resets from vcore_ok alone, so a core reset during bypass leaves the tester in charge.
  logic        port_reset_n;
  logic [15:0] shift;
  logic [4:0]  count;
  logic        unlocked;
  target_t     target;

  assign port_reset_n = por_n & vcore_ok;

  always_ff @(posedge tclk or negedge port_reset_n) begin
    if (!port_reset_n) begin
      shift    <= '0;
      count    <= '0;
      unlocked <= 1'b0;
    end else if (tsel) begin
      shift <= {shift[14:0], tdi};
      if (count != 5'd31)
        count <= count + 5'd1;
    end else if (count != 5'd0) begin
      // end of frame: a key unlocks, the frame after it is the mode, anything else locks
      unlocked <= !unlocked && count == 5'd16 && shift == KEY;
      count    <= '0;
    end
  end

  // mode register
  logic frame_end, mode_frame;

  assign frame_end  = !tsel && count != 5'd0;
  assign mode_frame = frame_end && unlocked && count == 5'd4;

  always_ff @(posedge tclk or negedge vcore_ok) begin
    if (!vcore_ok)
      target <= TARGET_NORMAL;
    else if (mode_frame) begin
      case (shift[3:0])
        CODE_NORMAL:  target <= TARGET_NORMAL;
        CODE_BYPASS:  target <= TARGET_BYPASS;
        CODE_OBSERVE: target <= TARGET_OBSERVE;
        default:      target <= target;
      endcase
    end
  end

  // break-before-make sequencer, one state change every STEP_CYCLES clocks at most
  state_t state, next;
  logic [$clog2(STEP_CYCLES)-1:0] wait_count;
  logic waited;

  assign waited = wait_count == STEP_CYCLES - 1;

  always_comb begin
    next = state;
    case (state)
      NORMAL:  if (target != TARGET_NORMAL) next = AMP_OFF;
      AMP_OFF: if (target == TARGET_NORMAL) next = NORMAL;
               else next = CLAMPED;
      CLAMPED: if (target == TARGET_NORMAL) next = AMP_ON;
               else next = BYPASS;
      BYPASS:  if (target == TARGET_NORMAL) next = CLAMPED;
               else if (target == TARGET_OBSERVE) next = OBSERVE;
      OBSERVE: if (target != TARGET_OBSERVE) next = BYPASS;
      AMP_ON:  if (target == TARGET_NORMAL) next = NORMAL;
               else next = CLAMPED;
      default: next = NORMAL;
    endcase
  end

  always_ff @(posedge tclk or negedge vcore_ok) begin
    if (!vcore_ok) begin
      state      <= NORMAL;
      wait_count <= '0;
      amp_off    <= 1'b0;
      clamp      <= 1'b0;
      div_open   <= 1'b0;
      ref_obs    <= 1'b0;
    end else if (!waited) begin
      wait_count <= wait_count + 1'b1;
    end else if (next != state) begin
      state      <= next;
      wait_count <= '0;
      amp_off    <= next == AMP_OFF || next == CLAMPED || next == BYPASS || next == OBSERVE;
      clamp      <= next == CLAMPED || next == BYPASS || next == OBSERVE || next == AMP_ON;
      div_open   <= next == BYPASS || next == OBSERVE;
      ref_obs    <= next == OBSERVE;
    end
  end

  // tdo is high while unlocked or while a sequence is still running
  always_ff @(posedge tclk or negedge vcore_ok) begin
    if (!vcore_ok)
      tdo <= 1'b0;
    else
      tdo <= unlocked || next != state;
  end

endmodule
