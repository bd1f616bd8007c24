KIERS comparator offset referred to the coil, at the 1.8 V rail
.param vdd=1.8 vcoil=4.5
.include ../../circuits/comparator.sp

v3v6 rail_3v6 0 3.6
vref ref_src 0 1.8
rref ref_src ref 3k
vcoil coil_src 0 1.8
rcoil coil_src coil 10

xcomparator coil ref out outb rail_3v6 0 comparator

.control
dc vcoil 1.7 1.9 0.1m
meas dc crossing when v(out)=1.8
let offset_mv = (crossing-1.8)*1000
print offset_mv
.endc
.end
