* stress checker case: a leaf that is neither defined nor a kit device
.subckt wrapper a b
xmystery a b not_a_kit_device
.ends wrapper
xdut n1 0 wrapper
.end
