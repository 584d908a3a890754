.subckt probe_top hi mid lo
xleaf hi mid lo probe_leaf
xres hi lo lo rppd w=1u l=10u
.ends probe_top

.subckt probe_leaf d g s
xm d g s s sg13_lv_nmos w=1u l=1u
xq d inner s s npn13G2 Nx=1 selft=0
xbias g inner s rppd w=1u l=2u
.ends probe_leaf
