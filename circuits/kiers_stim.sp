* KIERS electrode stepper
.include level_up.sp
.include electrode_switch.sp

.subckt kiers_stim rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode
+ el_sel0 el_sel1 el_sel2 el_sel3 el_sel4 el_sel5 el_sel6 vdd vss

* position 0, electrode to vss
xshift0 el_sel0 on0 onb0 vdd rail_3v6 vss level_up
xswitch0 vss electrode on0 onb0 rail_3v6 vss electrode_switch

* positions 1 to 6, electrode to the rails
xshift1 el_sel1 on1 onb1 vdd rail_3v6 vss level_up
xswitch1 rail_0v6 electrode on1 onb1 rail_3v6 vss electrode_switch
xshift2 el_sel2 on2 onb2 vdd rail_3v6 vss level_up
xswitch2 rail_1v2 electrode on2 onb2 rail_3v6 vss electrode_switch
xshift3 el_sel3 on3 onb3 vdd rail_3v6 vss level_up
xswitch3 rail_1v8 electrode on3 onb3 rail_3v6 vss electrode_switch
xshift4 el_sel4 on4 onb4 vdd rail_3v6 vss level_up
xswitch4 rail_2v4 electrode on4 onb4 rail_3v6 vss electrode_switch
xshift5 el_sel5 on5 onb5 vdd rail_3v6 vss level_up
xswitch5 rail_3v0 electrode on5 onb5 rail_3v6 vss electrode_switch
xshift6 el_sel6 on6 onb6 vdd rail_3v6 vss level_up
xswitch6 rail_3v6 electrode on6 onb6 rail_3v6 vss electrode_switch

.ends kiers_stim
