* a control line on a vector that does not exist
vin in 0 1
rs in 0 1k
.control
op
let gain = nosuchvector * 2
.endc
.end
