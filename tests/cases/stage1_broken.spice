* first-stage testbench with a device of an unknown kit, which ngspice must refuse
.include corner.inc
.include replica.inc
.include ota_bulk_stage1.spice

VDD vdd 0 1.2
XM2A v1p v1p 0 v1p nokit_nmos w=2.72u l=10u ng=8
IB vdd v1p 0.7u

.control
op
print v(v1p)
.endc
.end
