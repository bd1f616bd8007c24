KIERS charge per service window, whole channel
.param vdd=1.8 vcoil=4.0
.param step_ticks=16667 polarity=0 reset_end=1u start_at=1
.param low_0v6=0.59 low_1v2=1.21 low_1v8=1.81 low_2v4=2.41 low_3v0=3.01 low_3v6=3.59
.include ../circuits/kiers.sp
.include channel.inc

xdut coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode vref vdd 0
+ clk rst_n start polarity st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 kiers

.ic v(rail_0v6)={low_0v6} v(rail_1v2)={low_1v2} v(rail_1v8)={low_1v8} v(rail_2v4)={low_2v4}
+ v(rail_3v0)={low_3v0} v(rail_3v6)={low_3v6}
* electrode discharged onto its return
.ic v(electrode)={low_1v8} v(electrode_mid)={low_1v8}

.save v(rail_3v6) v(xdut.xrails.gate_n0) v(xdut.xrails.gate_n1) v(xdut.xrails.gate_n2) v(xdut.xrails.gate_n3)
+ v(xdut.xrails.gate_n4) v(xdut.xrails.gate_n5) @c0v6[i] @c1v2[i] @c2v4[i] @c3v0[i] @c3v6[i] @c1v8[i]
+ v(xdut.latch_clk) v(xdut.valid)

* Whole-channel tolerances: 0.1% relative and 0.1 mV absolute, with KLU and no device bypass. The
* step never exceeds the sequencer's 50 ns output delay, so the co-simulator never steps back.
.options klu bypass=0 reltol=1e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-13

.control
* rail_3v6's first window, every other rail in band so that rail_3v6 is serviced first, with the
* coil's phase stepped against the clock in 10 ns steps
let charges = vector(10)
let index = 0
foreach delay 0n 10n 20n 30n 40n 50n 60n 70n 80n 90n
  alterparam coil_delay = $delay
  reset
  tran 20n 60u 0 50n
  meas tran on5 when v(xdut.xrails.gate_n5)=1.8 rise=1
  meas tran off5 when v(xdut.xrails.gate_n5)=1.8 fall=1
  let end5 = off5+20n
  meas tran q5 integ @c3v6[i] from=$&on5 to=$&end5
  if off5 > on5
    let charges[index] = q5*1e9
  else
    echo "no window of rail_3v6 at coil delay $delay"
    let charges[index] = 0
  end
  let window_ns = (off5-on5)*1e9
  print window_ns
  let index = index+1
  destroy all
end
print charges
let charge_3v6_nc = vecmin(charges)
print charge_3v6_nc

* Longest windows: every rail but rail_3v6 starts 250 mV under its target at a 5.0 V peak, so each is
* filled repeatedly and its window grows to the longest the sequencer gives it.
alterparam coil_delay = 0
alterparam vcoil = 5.0
alterparam low_0v6 = 0.35
alterparam low_1v2 = 0.95
alterparam low_1v8 = 1.55
alterparam low_2v4 = 2.15
alterparam low_3v0 = 2.75
alterparam low_3v6 = 3.62
reset
tran 20n 400u 0 50n
let longest = vector(5)
foreach rail 0 1 2 3 4
  if $rail = 0
    let gate = v(xdut.xrails.gate_n0)
    let current = @c0v6[i]
  end
  if $rail = 1
    let gate = v(xdut.xrails.gate_n1)
    let current = @c1v2[i]
  end
  if $rail = 2
    let gate = v(xdut.xrails.gate_n2)
    let current = @c1v8[i]
  end
  if $rail = 3
    let gate = v(xdut.xrails.gate_n3)
    let current = @c2v4[i]
  end
  if $rail = 4
    let gate = v(xdut.xrails.gate_n4)
    let current = @c3v0[i]
  end
  let open = gate gt 1.8
  let points = length(open)
  let windows = mean(open[1,points-1]*(1-open[0,points-2]))*(points-1)
  let count = 1
  while count le windows
    meas tran on when gate=1.8 rise=$&count
    meas tran off when gate=1.8 fall=$&count
    let finish = off+20n
    meas tran q integ current from=$&on to=$&finish
    if abs(q)*1e9 > longest[$rail]
      let longest[$rail] = abs(q)*1e9
    end
    let count = count+1
  end
  echo "rail $rail: $&windows windows"
end
let longest_0v6_nc = longest[0]
let longest_1v2_nc = longest[1]
let longest_1v8_nc = longest[2]
let longest_2v4_nc = longest[3]
let longest_3v0_nc = longest[4]
print longest_0v6_nc longest_1v2_nc longest_1v8_nc longest_2v4_nc longest_3v0_nc
* share of the 60 mV band on 1 uF that the longest window fills
let longest_band_pct = vecmax(longest)/60*100
print longest_band_pct
.endc
.end
