* Gemsaf calibration logic harness
*
* The logic runs in Icarus through d_cosim. Its inputs are VLOGIC-level
* analog nodes read at vlogic/2. Each output leaves a dac_bridge as a 100 ps
* ramp and then passes a kit buffer, so the edges that reach the analog
* blocks come from transistors.
*
* The compiled logic is $ROOT/build/rtl/gemsaf_cal.vvp (make rtl). signoff
* replaces $ROOT by the project root in a deck and in every file that it
* includes, and links the file into the run folder. A command bench that
* includes this file writes the root in place of $ROOT itself.
*
* The first node of a bridge's list is the MSB of the cosimulated vector,
* so the node lists below follow the port order of gemsaf_cal.

.subckt logic clk rst_n band1 band0 comp
+ code5 code4 code3 code2 code1 code0 half band_sel3 band_sel2 band_sel1 band_sel0
+ trim5 trim4 trim3 trim2 trim1 trim0 zero cal step comp_en done vlogic vss

* Input bridges
aread [%vd(clk vss) %vd(rst_n vss) %vd(band1 vss) %vd(band0 vss) %vd(comp vss)]
+ [clk_d rst_n_d band1_d band0_d comp_d] logic_read
.model logic_read adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p

* Calibration logic
* delay is the clock-to-output time of the cosimulated flops.
alogic [clk_d rst_n_d band1_d band0_d comp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d half_d
+ band_sel3_d band_sel2_d band_sel1_d band_sel0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ zero_d cal_d step_d comp_en_d done_d] logic_sim
.model logic_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gemsaf_cal.vvp"] delay=100p

* Output bridges
adrive [code5_d code4_d code3_d code2_d code1_d code0_d half_d
+ band_sel3_d band_sel2_d band_sel1_d band_sel0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ zero_d cal_d step_d comp_en_d done_d]
+ [%vd(code5_a vss) %vd(code4_a vss) %vd(code3_a vss) %vd(code2_a vss) %vd(code1_a vss) %vd(code0_a vss)
+ %vd(half_a vss) %vd(band_sel3_a vss) %vd(band_sel2_a vss) %vd(band_sel1_a vss) %vd(band_sel0_a vss)
+ %vd(trim5_a vss) %vd(trim4_a vss) %vd(trim3_a vss) %vd(trim2_a vss) %vd(trim1_a vss) %vd(trim0_a vss)
+ %vd(zero_a vss) %vd(cal_a vss) %vd(step_a vss) %vd(comp_en_a vss) %vd(done_a vss)] logic_drive
.model logic_drive dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=100p t_fall=100p

* Output buffers
xcode5 code5 code5_a vlogic vss sg13g2_buf_2
xcode4 code4 code4_a vlogic vss sg13g2_buf_2
xcode3 code3 code3_a vlogic vss sg13g2_buf_2
xcode2 code2 code2_a vlogic vss sg13g2_buf_2
xcode1 code1 code1_a vlogic vss sg13g2_buf_2
xcode0 code0 code0_a vlogic vss sg13g2_buf_2
xhalf half half_a vlogic vss sg13g2_buf_2
xband_sel3 band_sel3 band_sel3_a vlogic vss sg13g2_buf_2
xband_sel2 band_sel2 band_sel2_a vlogic vss sg13g2_buf_2
xband_sel1 band_sel1 band_sel1_a vlogic vss sg13g2_buf_2
xband_sel0 band_sel0 band_sel0_a vlogic vss sg13g2_buf_2
xtrim5 trim5 trim5_a vlogic vss sg13g2_buf_2
xtrim4 trim4 trim4_a vlogic vss sg13g2_buf_2
xtrim3 trim3 trim3_a vlogic vss sg13g2_buf_2
xtrim2 trim2 trim2_a vlogic vss sg13g2_buf_2
xtrim1 trim1 trim1_a vlogic vss sg13g2_buf_2
xtrim0 trim0 trim0_a vlogic vss sg13g2_buf_2
xzero zero zero_a vlogic vss sg13g2_buf_2
xcal cal cal_a vlogic vss sg13g2_buf_2
xstep step step_a vlogic vss sg13g2_buf_2
xcomp_en comp_en comp_en_a vlogic vss sg13g2_buf_2
xdone done done_a vlogic vss sg13g2_buf_2

.ends logic
