* stress checker case: n+ poly resistors, which have no body terminal
.subckt divider top mid
xupper top mid sky130_fd_pr__res_generic_po w=0.33 l=100
xlower mid 0 sky130_fd_pr__res_generic_po w=0.33 l=100
.ends divider
xdut input tap divider
.end
