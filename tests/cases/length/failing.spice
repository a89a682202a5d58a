* a deck that ngspice can't run: the subcircuit is unknown
v1 a 0 1
x1 a 0 zr_no_such_cell
.control
op
print all > values.txt
.endc
.end
