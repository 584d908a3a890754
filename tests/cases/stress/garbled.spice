.subckt probe_top hi mid lo
xleaf hi mid lo probe_leaf
.ends probe_top
.subckt probe_leaf d g s
xm d g s s sg13_lv_nmos w=1u l=1u
