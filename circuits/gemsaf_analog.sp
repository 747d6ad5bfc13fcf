* Gemsaf analog top
.subckt gemsaf_analog inp_pin inn_pin outp outn iref
+ code5 code4 code3 code2 code1 code0 half band_sel3 band_sel2 band_sel1 band_sel0
+ trim5 trim4 trim3 trim2 trim1 trim0 zero cal step comp_en comp vlogic vdd vss

* logic controls to VDDA
XLc5 code5 c5 c5_b vlogic vdd vss level_up
XLc4 code4 c4 c4_b vlogic vdd vss level_up
XLc3 code3 c3 c3_b vlogic vdd vss level_up
XLc2 code2 c2 c2_b vlogic vdd vss level_up
XLc1 code1 c1 c1_b vlogic vdd vss level_up
XLc0 code0 c0 c0_b vlogic vdd vss level_up
XLhalf half h h_b vlogic vdd vss level_up
XLb3 band_sel3 b3 b3_b vlogic vdd vss level_up
XLb2 band_sel2 b2 b2_b vlogic vdd vss level_up
XLb1 band_sel1 b1 b1_b vlogic vdd vss level_up
XLb0 band_sel0 b0 b0_b vlogic vdd vss level_up
XLt5 trim5 t5 t5_b vlogic vdd vss level_up
XLt4 trim4 t4 t4_b vlogic vdd vss level_up
XLt3 trim3 t3 t3_b vlogic vdd vss level_up
XLt2 trim2 t2 t2_b vlogic vdd vss level_up
XLt1 trim1 t1 t1_b vlogic vdd vss level_up
XLt0 trim0 t0 t0_b vlogic vdd vss level_up
XLzero zero z z_b vlogic vdd vss level_up
XLcal cal k k_b vlogic vdd vss level_up
XLstep step s s_b vlogic vdd vss level_up
XLen comp_en e e_b vlogic vdd vss level_up

* bias and tuning
XBias iref nref ncas vdd vss bias
XDac c5 c4 c3 c2 c1 c0 h b3 b2 b1 b0 nref ncas nbias vdd vss tune_dac

* calibration taps and input switches
XDiv k lo hi bh bl bh5 bl5 vdd vss divider
XSel inp_pin inn_pin lo hi bh bl bh5 bl5 inp inn k k_b z z_b s s_b b3 b3_b vdd vss input_select

* filter
XCore inp inn outp outn nbias vdd vss core

* comparator back to VLOGIC
XComp outp outn comp_out e t5 t4 t3 t2 t1 t0 nref vdd vss comparator
XLd comp_out comp vlogic vdd vss level_down

* estimated wires
XWire inp inn outp outn nbias lo hi bh bl bh5 bl5 comp_out vss wire_loads
.ends gemsaf_analog
