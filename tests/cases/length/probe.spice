* a 0 V probe between a supply and a 1 kOhm load
vsupply top 0 1
vprobe top a 0
r1 a 0 1k
.control
op
print all > values.txt
.endc
.end
