KIERS reference selector settling into the comparator divider
.include ../circuits/ref_mux.sp
.include ../circuits/comparator.sp

.param vdd=1.8 vcoil=4.5

* rails
vr0 rail_0v6 0 0.6
vr1 rail_1v2 0 1.2
vr2 rail_1v8 0 1.8
vr3 rail_2v4 0 2.4
vr4 rail_3v0 0 3.0
vr5 rail_3v6 0 3.6

* selects from the rail_3v6 shifters, rail_0v6 then rail_3v6 at 1 us and back at 3 us
vsel0 sel_drive0 0 pwl(0 3.6 1u 3.6 1.001u 0 3u 0 3.001u 3.6)
vselb0 selb_drive0 0 pwl(0 0 1u 0 1.001u 3.6 3u 3.6 3.001u 0)
vsel5 sel_drive5 0 pwl(0 0 1u 0 1.001u 3.6 3u 3.6 3.001u 0)
vselb5 selb_drive5 0 pwl(0 3.6 1u 3.6 1.001u 0 3u 0 3.001u 3.6)
rsel0 sel_drive0 sel0 1k
rselb0 selb_drive0 selb0 1k
rsel5 sel_drive5 sel5 1k
rselb5 selb_drive5 selb5 1k

* idle gates held off
vsel_off sel_off 0 0
vselb_off selb_off 0 3.6

xmux rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 sel0 sel_off sel_off sel_off sel_off sel5
+ selb0 selb_off selb_off selb_off selb_off selb5 ref 0 ref_mux

* the comparator as the next stage, coil held at 0 V as in the negative half-cycle
vcoil_hold coil 0 0
xcmp coil ref out outb rail_3v6 0 comparator
cwire ref 0 50f

.control
set num_threads=1
save ref xcmp.ref_div
tran 1n 5u

* settle to 0.1% after each step, at the comparator's divider node
meas tran up_final find v(xcmp.ref_div) at=2.95u
meas tran down_final find v(xcmp.ref_div) at=4.95u
let up_low = up_final*0.999
let up_high = up_final*1.001
let down_low = down_final*0.999
let down_high = down_final*1.001
let up_ns = -1
let down_ns = -1
meas tran up_in_low when v(xcmp.ref_div)=$&up_low rise=last
meas tran down_in_high when v(xcmp.ref_div)=$&down_high fall=last
let up_ns = (up_in_low-1u)*1e9
let down_ns = (down_in_high-3u)*1e9
let settle_ns = up_ns
if down_ns > up_ns
  let settle_ns = down_ns
end
let divider_3v6_v = up_final
let divider_0v6_v = down_final
print divider_3v6_v divider_0v6_v up_ns down_ns
print settle_ns
.endc
.end
