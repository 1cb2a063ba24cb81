.subckt channel CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL CAL_N CAL_P
+ FB_OPEN CMP_CLK CROSS CMP CMP_P VREFH VREFL OUT AVDD DVDD VSS

* level shifters from the logic
xup_code0 CODE0 DA0 DAB0 DVDD AVDD VSS level_up
xup_code1 CODE1 DA1 DAB1 DVDD AVDD VSS level_up
xup_code2 CODE2 DA2 DAB2 DVDD AVDD VSS level_up
xup_code3 CODE3 DA3 DAB3 DVDD AVDD VSS level_up
xup_code4 CODE4 DA4 DAB4 DVDD AVDD VSS level_up
xup_code5 CODE5 DA5 DAB5 DVDD AVDD VSS level_up
xup_trim0 TRIM0 TA0 TAB0 DVDD AVDD VSS level_up
xup_trim1 TRIM1 TA1 TAB1 DVDD AVDD VSS level_up
xup_trim2 TRIM2 TA2 TAB2 DVDD AVDD VSS level_up
xup_trim3 TRIM3 TA3 TAB3 DVDD AVDD VSS level_up
xup_trim4 TRIM4 TA4 TAB4 DVDD AVDD VSS level_up
xup_cal CAL CALA CALAB DVDD AVDD VSS level_up
xup_cal_n CAL_N CALNA CALNAB DVDD AVDD VSS level_up
xup_cal_p CAL_P CALPA CALPAB DVDD AVDD VSS level_up
xup_cross CROSS CROSSA CROSSAB DVDD AVDD VSS level_up
xup_fb FB_OPEN FBA FBAB DVDD AVDD VSS level_up
xup_strobe CMP_CLK STROBE STROBEB DVDD AVDD VSS level_up

* reference crossbar and gamma dac; crossed, the string's ends swap and the table mirrors
xswap VREFH VREFL STR0 STR63 CROSSA CROSSAB AVDD VSS refswap
xdac DA0 DA1 DA2 DA3 DA4 DA5 STR63 STR0 VP AVDD VSS dac

* buffer with its bias and trim
xbias AVDD VSS IPRE VBP VBN VBPC VBNC VREF bias
xtrim TA0 TA1 TA2 TA3 TA4 TAB0 TAB1 TAB2 TAB3 TAB4 CALA CALAB VBP AVDD VSS SUMA SUMB trimdac
xbuf VP VN AVDD VSS VBP VBPC VBNC VREF OUT SUMA SUMB buffer

* feedback: OUT to VN in track and normal use, VP to VN while integrating
xfb_close OUT VN FBAB FBA AVDD VSS tgate
xfb_open VP VN FBA FBAB AVDD VSS tgate

* comparators, each reading high when OUT is above VP; they share the preamp current, which
* only the enabled preamp takes, and the strobe, which the p latch takes inverted
xpre OUT VP PREP PREN CALNA CALNAB IPRE AVDD VSS preamp
xlatch PREP PREN STROBE LATCHQ LATCHQB AVDD VSS strongarm
xdown LATCHQB CMP DVDD VSS level_down
xpre_p OUT VP PPP PPN CALPA CALPAB IPRE AVDD VSS preamp_p
xlatch_p PPP PPN STROBEB LPQ LPQB AVDD VSS strongarm_p
xdown_p LPQB CMP_P DVDD VSS level_down

* wire loads, estimated from a floorplan with the drawn string (285 x 81 um) and the tap array
* along it on the left and the crossbar at its ends, decoders and level shifters in a column
* beside them, the drawn core (buffer and trim dac) on the right with the bias beside it and
* both comparators under it; 0.2 fF/um of metal2. Every leaf is simulated from its extraction,
* which carries its own wiring, so each load here is the run between cells: a level shifter's
* pins lose what its extraction holds (5 fF at a level_up input, 3 fF at its outputs, 2 fF at a
* level_down output), and suma and sumb, which join the core's two cells where they abut, have none.
cw_code0 CODE0 VSS 15f
cw_code1 CODE1 VSS 15f
cw_code2 CODE2 VSS 15f
cw_code3 CODE3 VSS 15f
cw_code4 CODE4 VSS 15f
cw_code5 CODE5 VSS 15f
cw_trim0 TRIM0 VSS 15f
cw_trim1 TRIM1 VSS 15f
cw_trim2 TRIM2 VSS 15f
cw_trim3 TRIM3 VSS 15f
cw_trim4 TRIM4 VSS 15f
cw_cal CAL VSS 15f
cw_cal_n CAL_N VSS 15f
cw_cal_p CAL_P VSS 15f
cw_cross CROSS VSS 15f
cw_fb FB_OPEN VSS 15f
cw_strobe CMP_CLK VSS 15f
cw_ta0 TA0 VSS 32f
cw_ta1 TA1 VSS 32f
cw_ta2 TA2 VSS 32f
cw_ta3 TA3 VSS 32f
cw_ta4 TA4 VSS 32f
cw_tab0 TAB0 VSS 32f
cw_tab1 TAB1 VSS 32f
cw_tab2 TAB2 VSS 32f
cw_tab3 TAB3 VSS 32f
cw_tab4 TAB4 VSS 32f
cw_cala CALA VSS 42f
cw_calab CALAB VSS 42f
cw_calna CALNA VSS 27f
cw_calnab CALNAB VSS 27f
cw_calpa CALPA VSS 27f
cw_calpab CALPAB VSS 27f
cw_crossa CROSSA VSS 27f
cw_crossab CROSSAB VSS 27f
cw_str0 STR0 VSS 10f
cw_str63 STR63 VSS 10f
cw_fba FBA VSS 27f
cw_fbab FBAB VSS 27f
cw_strobea STROBE VSS 27f
cw_strobeb STROBEB VSS 27f
cw_vp VP VSS 20f
cw_vn VN VSS 10f
cw_out OUT VSS 20f
cw_prep PREP VSS 5f
cw_pren PREN VSS 5f
cw_ppp PPP VSS 5f
cw_ppn PPN VSS 5f
cw_cmp CMP VSS 18f
cw_cmp_p CMP_P VSS 18f
cw_vbp VBP VSS 4f
cw_vbpc VBPC VSS 4f
cw_vbnc VBNC VSS 4f
cw_vref VREF VSS 4f
cw_ipre IPRE VSS 20f
.ends channel
