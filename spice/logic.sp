.subckt nestap_logic CLK RST_N D0 D1 D2 D3 D4 D5 POL CMP CMP_P CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL CAL_N CAL_P FB_OPEN CMP_CLK CROSS CAL_DONE

* inputs at half of DVDD
ain [CLK CMP CMP_P POL D5 D4 D3 D2 D1 D0 RST_N] [dclk dcmp dcmpp dpol dd5 dd4 dd3 dd2 dd1 dd0 drst] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}

* rtl; nestap_cal.vvp must lie in the run folder
acal [dclk dcmp dcmpp dpol dd5 dd4 dd3 dd2 dd1 dd0 drst]
+ [ddone dcross dcalp dcaln dstrobe dfb dcal dt4 dt3 dt2 dt1 dt0 dc5 dc4 dc3 dc2 dc1 dc0] rtl
.model rtl d_cosim simulation="ivlng" sim_args=["nestap_cal.vvp"]

* outputs at DVDD with 1 ns edges
aout [ddone dcross dcalp dcaln dstrobe dfb dcal dt4 dt3 dt2 dt1 dt0 dc5 dc4 dc3 dc2 dc1 dc0]
+ [CAL_DONE CROSS CAL_P CAL_N CMP_CLK FB_OPEN CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+ to_dvdd
.model to_dvdd dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.ends nestap_logic
