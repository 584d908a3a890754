.subckt probe_top hi mid lo
xm hi mid lo lo sg13_hv_nmos w=1u l=1u
.ends probe_top
