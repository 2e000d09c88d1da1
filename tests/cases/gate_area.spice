* vctrl gate area cases: 2.6 um2 in the top, 1.4 um2 more through a subcircuit
.subckt leaf d g s
xa d g s s sg13_lv_nmos w=7u l=0.2u ng=2
xb d g s s sg13_hv_nmos w=10u l=0.45u
.ends
.subckt over vdd vss vctrl out
xm1 out vctrl vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xm2 out out vdd vdd sg13_lv_pmos
+ w=10u l=0.13u
xs out vctrl vss leaf
xr vctrl vss vss rppd w=1u l=2u
.ends
