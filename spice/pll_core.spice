* hokan-lo loop: leaves, coils and wire loads between blocks
* wire loads are 1 fF a pin plus 0.1 fF per um of estimated route

.subckt pll_core vdd vss ref pd_n preset div_rst band3 band2 band1 band0
+ offset4 offset3 offset2 offset1 offset0 icp2 icp1 icp0 lo_p lo_n clk_logic fb_half phase_err
+ vc_high vc_low

* bias
xbias vdd vss pd_n ib_cp ib_vco ib_ilfd ib_buf ib_amp vref bias_gen
cw_ib_cp ib_cp vss 22f
cw_ib_vco ib_vco vss 17f
cw_ib_ilfd ib_ilfd vss 17f
cw_ib_buf ib_buf vss 17f
cw_ib_amp ib_amp vss 22f
cw_vref vref vss 10f

* detector, pump and filter
xpfd vdd vss ref fb preset up upb dn dnb refb pfd
xcp vdd vss up upb dn dnb icp2 icp1 icp0 preset vref ib_cp ib_amp vcp zero cp
xfilter vcp vctrl vss zero loop_filter
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vcp vcp vss 12f
cw_vctrl vctrl vss 15f
cw_zero zero vss 12f

* oscillator section
xosc vdd vss vctrl band3 band2 band1 band0 offset4 offset3 offset2 offset1 offset0
+ ib_vco ib_ilfd ib_buf pd_n div_rst lo_p lo_n tankp tankn itankp itankn iout div1b pll_osc

* divide by 16: div_rst holds every q high, and fb is the last qb. The second and third
* flops are clocked from qb and the last from q, so that fb rises on the fifth ilfd edge after
* the release; with the controller's delay and the chain's own, that is about eight ilfd
* periods after the falling reference edge
xdiv2 vdd vss div1b div_rst div2 div2b tspc_div2
xdiv3 vdd vss div2b div_rst div3 div3b tspc_div2
xdiv4 vdd vss div3 div_rst fbb fb tspc_div2
cw_div2b div2b vss 3f
cw_div3 div3 vss 3f
cw_fb fb vss 8f
cw_div_rst div_rst vss 30f

* logic clocks: fb/2, and ref/2 on the falling reference edge
xfb_half vdd vss fb div_rst fb_half fb_halfb tspc_div2
xref_half vdd vss refb vss clk_logic clk_logicb tspc_div2
cw_refb refb vss 4f
cw_fb_half fb_half vss 12f
cw_clk_logic clk_logic vss 12f

* lock detector
xlock vdd vss ref fb up dn clk_logic phase_err lock_det
cw_lock_ref ref vss 3f
cw_lock_fb fb vss 3f
cw_lock_up up vss 3f
cw_lock_dn dn vss 3f
cw_lock_clk clk_logic vss 3f
cw_phase_err phase_err vss 12f

* control-voltage monitor on the C1 node, which follows vctrl without the proportional
* path's step of every reference cycle
xmon vdd vss pd_n zero vc_high vc_low vctrl_mon
cw_mon_zero zero vss 3f
cw_vc_high vc_high vss 12f
cw_vc_low vc_low vss 12f
.ends pll_core

* oscillator section on its own, so that the loop bench's short runs see the loop's own loads
.subckt pll_osc vdd vss vctrl band3 band2 band1 band0 offset4 offset3 offset2 offset1 offset0
+ ib_vco ib_ilfd ib_buf pd_n div_rst lo_p lo_n tankp tankn itankp itankn iout div1b

* oscillator, output buffer and mixer load
xvco vdd vss tankp tankn vctrl band3 band2 band1 band0 ib_vco pd_n vco_core
xcoil_vco tankp tankn vdd coil_vco
xbuf vdd vss tankp tankn lo_p lo_n ib_buf pd_n cml_buf
xload_p lo_p vss cap_cmim w=10u l=10u
xload_n lo_n vss cap_cmim w=10u l=10u
cw_tankp tankp vss 6f
cw_tankn tankn vss 6f

* tracking divider and first flop
xilfd vdd vss itankp itankn tankp tankn vctrl band3 band2 band1 band0
+ offset4 offset3 offset2 offset1 offset0 ib_ilfd pd_n iout ioutb ilfd_core
xcoil_ilfd itankp itankn vdd coil_ilfd
cw_iout iout vss 4f
cw_ioutb ioutb vss 3f
xdiv1 vdd vss iout div_rst div1 div1b tspc_div2
cw_div1b div1b vss 3f
.ends pll_osc

