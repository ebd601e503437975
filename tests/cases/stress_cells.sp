* stress checker case: two levels of cells, kit leaves, bench sources at the top
.subckt buffer in out supply ground
xpull out in supply supply sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpush out in ground ground sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwire out tap 10
.ends buffer

.subckt pair a b supply ground
xfirst a mid supply ground buffer
xsecond mid b supply ground buffer
xload b ground ground sky130_fd_pr__res_high_po_0p35 l=10
xhold b ground sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pair

vsupply vdd 0 5
vfar far 0 -20
xdut input output vdd 0 pair
rbench output far 1k
.control
tran 1u 1m
.endc
.end
