.subckt probe_top hi mid lo
xleaf hi mid lo mystery_cell
.ends probe_top
