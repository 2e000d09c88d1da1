* a figure printed without a number
vin in 0 1
rs in 0 1k
.control
op
echo "gain = abc"
.endc
.end
