* chetrack tracking window: the whole top locked, the logic in d_cosim runs one tracking step

.param fref=100e6 t1=1n tmax=12.5p tstop=320n

* supplies through the package
Vvcc vcc_pad 0 {vdd}
Vvddl vddl_pad 0 {vddl}
Xsup vcc_pad vddl_pad vcc vddl vss vccr vssr supply

* reference through 50 ohm, referred to the chip's vss
Vra ra vss PULSE(0 {vddl} {t1-50p} 100p 100p {0.5/fref-100p} {1/fref})
Rref ra refin 50

* the logic: ref_clk from the reference buffer, div_clk from the prescaler
* every bridge and co-simulation delay is set, because xspice defaults them to 1 ns
aadc [div ref] [div_d ref_d] adc_in
.model adc_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)
actrl [div_d ref_d]
+ [en_bias_d en_main_d en_rep_d en_mux_d sel_d en_pre_d en_out_d inj_en_d pw1_d pw0_d win_d]
+ [mt7_d mt6_d mt5_d mt4_d mt3_d mt2_d mt1_d m8_d m7_d m6_d m5_d m4_d m3_d m2_d m1_d m0_d rt7_d rt6_d rt5_d rt4_d rt3_d rt2_d rt1_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d] ctrl
.model ctrl d_cosim(simulation="./window_ctrl.so" delay=1p)

* the logic's output drivers: inverters from the chip's rails, fed inverted. The bridges' levels
* are carried onto the chip's vss, since the chip rides on its package: referred to node 0, their
* first step threw vss 0.69 V down. A bridge steps in zero time, so each driver's input comes
* through a logic cell's output and wire.
.subckt drv a y vddl vss
Rs a g 1k                                          ; logic cell's output resistance
Cw g vss 20f                                       ; its wire (estimate)
XMp y g vddl vddl sg13_lv_pmos w=2u l=0.13u
XMn y g vss vss sg13_lv_nmos w=1u l=0.13u
Cy y vss 20f                                       ; the line's wire (estimate)
.ends drv
adrv [en_bias_d en_main_d en_rep_d en_mux_d sel_d en_pre_d en_out_d inj_en_d pw1_d pw0_d win_d mt7_d mt6_d mt5_d mt4_d mt3_d mt2_d mt1_d m8_d m7_d m6_d m5_d m4_d m3_d m2_d m1_d m0_d rt7_d rt6_d rt5_d rt4_d rt3_d rt2_d rt1_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d]
+ [en_bias_a en_main_a en_rep_a en_mux_a sel_a en_pre_a en_out_a inj_en_a pw1_a pw0_a win_a mt7_a mt6_a mt5_a mt4_a mt3_a mt2_a mt1_a m8_a m7_a m6_a m5_a m4_a m3_a m2_a m1_a m0_a rt7_a rt6_a rt5_a rt4_a rt3_a rt2_a rt1_a r8_a r7_a r6_a r5_a r4_a r3_a r2_a r1_a r0_a] dac_out
.model dac_out dac_bridge(out_low={vddl} out_high=0 out_undef={vddl} t_rise=30p t_fall=30p)
* the main's static controls and the band from the bench, as the logic holds them long before a
* window: at the operating point the logic's outputs are low, and the bias would need about a
* microsecond to start
Rt_en_bias en_bias vddl 1k
Rt_en_main en_main vddl 1k
Rt_en_out en_out vddl 1k
Rt_inj_en inj_en vddl 1k
.param pw=0
Rt_pw0h pw0 vddl {pw - 2*floor(pw/2) > 0.5 ? 1k : 1T}
Rt_pw0l pw0 vss {pw - 2*floor(pw/2) > 0.5 ? 1T : 1k}
Rt_pw1h pw1 vddl {floor(pw/2) > 0.5 ? 1k : 1T}
Rt_pw1l pw1 vss {floor(pw/2) > 0.5 ? 1T : 1k}
.param band=8
Rt_b0h b0 vddl {floor(band/1) - 2*floor(band/2) > 0.5 ? 1k : 1T}
Rt_b0l b0 vss {floor(band/1) - 2*floor(band/2) > 0.5 ? 1T : 1k}
Rt_b1h b1 vddl {floor(band/2) - 2*floor(band/4) > 0.5 ? 1k : 1T}
Rt_b1l b1 vss {floor(band/2) - 2*floor(band/4) > 0.5 ? 1T : 1k}
Rt_b2h b2 vddl {floor(band/4) - 2*floor(band/8) > 0.5 ? 1k : 1T}
Rt_b2l b2 vss {floor(band/4) - 2*floor(band/8) > 0.5 ? 1T : 1k}
Rt_b3h b3 vddl {floor(band/8) - 2*floor(band/16) > 0.5 ? 1k : 1T}
Rt_b3l b3 vss {floor(band/8) - 2*floor(band/16) > 0.5 ? 1T : 1k}
Een_rep en_rep_i vss en_rep_a 0 1
Xd_en_rep en_rep_i en_rep vddl vss drv
Een_mux en_mux_i vss en_mux_a 0 1
Xd_en_mux en_mux_i en_mux vddl vss drv
Esel sel_i vss sel_a 0 1
Xd_sel sel_i sel vddl vss drv
Een_pre en_pre_i vss en_pre_a 0 1
Xd_en_pre en_pre_i en_pre vddl vss drv
Ewin win_i vss win_a 0 1
Xd_win win_i win vddl vss drv
Emt7 mt7_i vss mt7_a 0 1
Xd_mt7 mt7_i mt7 vddl vss drv
Emt6 mt6_i vss mt6_a 0 1
Xd_mt6 mt6_i mt6 vddl vss drv
Emt5 mt5_i vss mt5_a 0 1
Xd_mt5 mt5_i mt5 vddl vss drv
Emt4 mt4_i vss mt4_a 0 1
Xd_mt4 mt4_i mt4 vddl vss drv
Emt3 mt3_i vss mt3_a 0 1
Xd_mt3 mt3_i mt3 vddl vss drv
Emt2 mt2_i vss mt2_a 0 1
Xd_mt2 mt2_i mt2 vddl vss drv
Emt1 mt1_i vss mt1_a 0 1
Xd_mt1 mt1_i mt1 vddl vss drv
Em8 m8_i vss m8_a 0 1
Xd_m8 m8_i m8 vddl vss drv
Em7 m7_i vss m7_a 0 1
Xd_m7 m7_i m7 vddl vss drv
Em6 m6_i vss m6_a 0 1
Xd_m6 m6_i m6 vddl vss drv
Em5 m5_i vss m5_a 0 1
Xd_m5 m5_i m5 vddl vss drv
Em4 m4_i vss m4_a 0 1
Xd_m4 m4_i m4 vddl vss drv
Em3 m3_i vss m3_a 0 1
Xd_m3 m3_i m3 vddl vss drv
Em2 m2_i vss m2_a 0 1
Xd_m2 m2_i m2 vddl vss drv
Em1 m1_i vss m1_a 0 1
Xd_m1 m1_i m1 vddl vss drv
Em0 m0_i vss m0_a 0 1
Xd_m0 m0_i m0 vddl vss drv
Ert7 rt7_i vss rt7_a 0 1
Xd_rt7 rt7_i rt7 vddl vss drv
Ert6 rt6_i vss rt6_a 0 1
Xd_rt6 rt6_i rt6 vddl vss drv
Ert5 rt5_i vss rt5_a 0 1
Xd_rt5 rt5_i rt5 vddl vss drv
Ert4 rt4_i vss rt4_a 0 1
Xd_rt4 rt4_i rt4 vddl vss drv
Ert3 rt3_i vss rt3_a 0 1
Xd_rt3 rt3_i rt3 vddl vss drv
Ert2 rt2_i vss rt2_a 0 1
Xd_rt2 rt2_i rt2 vddl vss drv
Ert1 rt1_i vss rt1_a 0 1
Xd_rt1 rt1_i rt1 vddl vss drv
Er8 r8_i vss r8_a 0 1
Xd_r8 r8_i r8 vddl vss drv
Er7 r7_i vss r7_a 0 1
Xd_r7 r7_i r7 vddl vss drv
Er6 r6_i vss r6_a 0 1
Xd_r6 r6_i r6 vddl vss drv
Er5 r5_i vss r5_a 0 1
Xd_r5 r5_i r5 vddl vss drv
Er4 r4_i vss r4_a 0 1
Xd_r4 r4_i r4 vddl vss drv
Er3 r3_i vss r3_a 0 1
Xd_r3 r3_i r3 vddl vss drv
Er2 r2_i vss r2_a 0 1
Xd_r2 r2_i r2 vddl vss drv
Er1 r1_i vss r1_a 0 1
Xd_r1 r1_i r1 vddl vss drv
Er0 r0_i vss r0_a 0 1
Xd_r0 r0_i r0 vddl vss drv

Xtop vcc vddl vss vccr vssr refin outp outn div ref en_bias en_main en_rep en_mux sel en_pre en_out inj_en pw0 pw1
+ b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 mt1 mt2 mt3 mt4 mt5 mt6 mt7
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 rt1 rt2 rt3 rt4 rt5 rt6 rt7 chetrack_analog
Clp outp vss 100f
Cln outn vss 100f

.option method=trap klu
.save v(outp) v(outn) v(ref) v(div) v(win) i(vvcc) i(vvddl)
.tran {tmax} {tstop} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
wrdata window.dat v(outp) v(outn) v(ref) v(div) v(win) i(vvcc) i(vvddl)
.endc
