KIERS longest service windows on the five lower rails, whole channel
.param vdd=1.8 vcoil=5.0 coil_frequency=125k tank_kick=1
.param step_ticks=16667 polarity=0 reset_end=1u start_at=1
.include ../circuits/kiers.sp
.include channel.inc

xdut coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode vref vdd 0
+ clk rst_n start polarity st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 kiers

* Every rail but rail_3v6 starts 250 mV under its target, so each is filled again and again and its
* window grows to the longest the sequencer gives it.
.ic v(rail_0v6)=0.35 v(rail_1v2)=0.95 v(rail_1v8)=1.55 v(rail_2v4)=2.15 v(rail_3v0)=2.75 v(rail_3v6)=3.62
* electrode discharged onto its return
.ic v(electrode)=1.55 v(electrode_mid)=1.55

.save v(xdut.xrails.gate_n0) v(xdut.xrails.gate_n1) v(xdut.xrails.gate_n2) v(xdut.xrails.gate_n3)
+ v(xdut.xrails.gate_n4) @c0v6[i] @c1v2[i] @c1v8[i] @c2v4[i] @c3v0[i]
+ v(xdut.latch_clk) v(xdut.valid)

* Whole-channel tolerances: 0.1% relative and 0.1 mV absolute, with KLU and no device bypass. The
* step never exceeds the sequencer's 50 ns output delay, so the co-simulator never steps back.
.options klu bypass=0 reltol=1e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-13

.control
tran 20n 400u 0 50n
rusage time totiter traniter tranpoints

* largest window charge on each rail, from its capacitor's current over the window
let longest = vector(5)
let fills = vector(5)
foreach rail 0 1 2 3 4
  if $rail = 0
    let gate = v(xdut.xrails.gate_n0)
  end
  if $rail = 1
    let gate = v(xdut.xrails.gate_n1)
  end
  if $rail = 2
    let gate = v(xdut.xrails.gate_n2)
  end
  if $rail = 3
    let gate = v(xdut.xrails.gate_n3)
  end
  if $rail = 4
    let gate = v(xdut.xrails.gate_n4)
  end
  let open = gate gt 1.8
  let points = length(open)
  let windows = mean(open[1,points-1]*(1-open[0,points-2]))*(points-1)
  let fills[$rail] = windows
  let count = 1
  while count le windows
    if $rail = 0
      meas tran on when v(xdut.xrails.gate_n0)=1.8 rise=$&count
      meas tran off when v(xdut.xrails.gate_n0)=1.8 fall=$&count
      let finish = off+20n
      meas tran q integ @c0v6[i] from=$&on to=$&finish
    end
    if $rail = 1
      meas tran on when v(xdut.xrails.gate_n1)=1.8 rise=$&count
      meas tran off when v(xdut.xrails.gate_n1)=1.8 fall=$&count
      let finish = off+20n
      meas tran q integ @c1v2[i] from=$&on to=$&finish
    end
    if $rail = 2
      meas tran on when v(xdut.xrails.gate_n2)=1.8 rise=$&count
      meas tran off when v(xdut.xrails.gate_n2)=1.8 fall=$&count
      let finish = off+20n
      meas tran q integ @c1v8[i] from=$&on to=$&finish
    end
    if $rail = 3
      meas tran on when v(xdut.xrails.gate_n3)=1.8 rise=$&count
      meas tran off when v(xdut.xrails.gate_n3)=1.8 fall=$&count
      let finish = off+20n
      meas tran q integ @c2v4[i] from=$&on to=$&finish
    end
    if $rail = 4
      meas tran on when v(xdut.xrails.gate_n4)=1.8 rise=$&count
      meas tran off when v(xdut.xrails.gate_n4)=1.8 fall=$&count
      let finish = off+20n
      meas tran q integ @c3v0[i] from=$&on to=$&finish
    end
    if abs(q)*1e9 > longest[$rail]
      let longest[$rail] = abs(q)*1e9
    end
    let count = count+1
  end
end
let longest_0v6_nc = longest[0]
let longest_1v2_nc = longest[1]
let longest_1v8_nc = longest[2]
let longest_2v4_nc = longest[3]
let longest_3v0_nc = longest[4]
print fills
print longest_0v6_nc longest_1v2_nc longest_1v8_nc longest_2v4_nc longest_3v0_nc
* share of the 60 mV band on 1 uF that the longest window fills
let longest_band_pct = vecmax(longest)/60*100
print longest_band_pct
.endc
.end
