* Filter input select

.subckt input_select pin_p pin_n lo hi bh bl bh5 bl5 inp inn cal cal_b zero zero_b step step_b
+ b5 b5_b vdd vss

* Both outputs have the same tree of twelve tgates, so each sees the same junctions
* and the same charge at every edge.

* tap pair, INP side repeats LO and HI
xp_low lo p_low b5_b b5 vdd vss tgate
xp_low5 lo p_low b5 b5_b vdd vss tgate
xp_high hi p_high b5_b b5 vdd vss tgate
xp_high5 hi p_high b5 b5_b vdd vss tgate
xn_high bh n_high b5_b b5 vdd vss tgate
xn_high5 bh5 n_high b5 b5_b vdd vss tgate
xn_low bl n_low b5_b b5 vdd vss tgate
xn_low5 bl5 n_low b5 b5_b vdd vss tgate

* zero, both outputs on LO
xp_rest p_low p_rest zero_b zero vdd vss tgate
xp_rest0 lo p_rest zero zero_b vdd vss tgate
xp_step p_high p_step zero_b zero vdd vss tgate
xp_step0 lo p_step zero zero_b vdd vss tgate
xn_rest n_high n_rest zero_b zero vdd vss tgate
xn_rest0 lo n_rest zero zero_b vdd vss tgate
xn_step n_low n_step zero_b zero vdd vss tgate
xn_step0 lo n_step zero zero_b vdd vss tgate

* step
xp_before p_rest p_tap step_b step vdd vss tgate
xp_after p_step p_tap step step_b vdd vss tgate
xn_before n_rest n_tap step_b step vdd vss tgate
xn_after n_step n_tap step step_b vdd vss tgate

* calibration or pins
xp_cal p_tap inp cal cal_b vdd vss tgate
xp_pin pin_p inp cal_b cal vdd vss tgate
xn_cal n_tap inn cal cal_b vdd vss tgate
xn_pin pin_n inn cal_b cal vdd vss tgate

.ends input_select
