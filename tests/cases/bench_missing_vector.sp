* a print of a vector that was never made
vin in 0 1
rs in 0 1k
.control
op
print gain
.endc
.end
