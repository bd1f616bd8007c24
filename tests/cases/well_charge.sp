KIERS well diode charge under the surplus short, whole channel idle
.param vdd=1.8 vcoil=5.0 coil_frequency=125k tank_kick=1
.param step_ticks=16667 polarity=0 reset_end=1u start_at=1
.include ../../circuits/kiers.sp
.include ../../benches/channel.inc

xdut coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode vref vdd 0
+ clk rst_n start polarity st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 kiers

* rails inside their bands, electrode on its return
.ic v(rail_0v6)=0.615 v(rail_1v2)=1.215 v(rail_1v8)=1.815 v(rail_2v4)=2.415 v(rail_3v0)=3.015 v(rail_3v6)=3.615
.ic v(electrode)=1.815 v(electrode_mid)=1.815

.save v(rail_3v6) v(coil) v(xdut.short) i(v.xdut.xrails.vwells)

.options klu bypass=0 reltol=1e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-13

.control
tran 20n 2m 0 50n
rusage time totiter traniter tranpoints

* diode charge into the wells a coil cycle, over the last 1 ms
let well_in = i(v.xdut.xrails.vwells)*(i(v.xdut.xrails.vwells) gt 0)
meas tran well_charge integ well_in from=1m to=2m
let well_charge_nc = well_charge/125*1e9
meas tran rail_3v6_max max v(rail_3v6) from=1m to=2m
meas tran rail_3v6_min min v(rail_3v6) from=1m to=2m
meas tran coil_peak max v(coil) from=1m to=2m
print well_charge_nc rail_3v6_max rail_3v6_min coil_peak

* shortest and longest short over the last 1 ms
let shorted = v(xdut.short) gt 0.9
let points = length(shorted)
let shorts = 0
let shortest_ns = 1e9
let longest_ns = 0
let rise_at = -1
let k = 1
while k < points
  if time[k] >= 1m
    if shorted[k] > shorted[k-1]
      let rise_at = time[k]
    end
    if shorted[k] < shorted[k-1]
      if rise_at > 0
        let length_ns = (time[k]-rise_at)*1e9
        let shorts = shorts+1
        if length_ns < shortest_ns
          let shortest_ns = length_ns
        end
        if length_ns > longest_ns
          let longest_ns = length_ns
        end
      end
    end
  end
  let k = k+1
end
if shorts = 0
  let shortest_ns = 0
end
print shorts shortest_ns longest_ns
.endc
.end
