# Measurement test cases

These files feed tests/test_measure.py. The sweeps come from an ideal
third-order Butterworth lowpass at 1 MHz, simulated by
`ngspice -b butterworth_1mhz.cir` in this folder (100 points a decade,
10 kHz to 20 MHz); the others are made from them.

| File | Content | Expected outcome |
|---|---|---|
| butterworth_1mhz.cir | ngspice deck that writes the two wrdata files | |
| butterworth_1mhz_mag.txt | wrdata of vm(out): freq, magnitude | f3db 1 MHz, 0 dB peaking, 41.94 dB at 5 MHz |
| butterworth_1mhz_complex.txt | wrdata of v(out): freq, real, imaginary | the same |
| butterworth_1mhz.csv | the magnitude sweep as a CSV with a header line | the same |
| lowpass_no_crossing.txt | the magnitude sweep cut at 500 kHz | f3db fails: no crossing |
| garbled.txt | the magnitude sweep with a letter O in line 121 | load_ac fails on line 121 |
| unsorted.txt | the magnitude sweep with lines 51 and 52 swapped | load_ac fails: frequency does not increase |
| empty.txt | nothing | load_ac fails: no data |
| impulse_garbled.txt | an impulse record with a letter O in its fourth data line | impulse.ring fails: garbled |
| overload_garbled.txt | an overload record with a letter O in its fourth data line | overload.recovery_periods fails: garbled |
| model_comparator_trim.txt | comparator_trim output at typical (code thresholds and figures) | 64 thresholds, code 0 at -21.8556 mV |
| model_comparator_trim_garbled.txt | the same with a letter O in the code 40 line | parse_trim_table fails |
| divider_dc_typical.txt | divider_dc output at typical (ngspice, tt, 3.3 V, 27 C) | taps lo 0.899959, hi 0.909060, bh5 0.906657 |
| flow_report_slow.log | flow/run_flow.py's timing report of the routed logic at the slow corner (OpenROAD) | 17.29 ns setup, 0.373 ns hold, one clock on clk |
| flow_report_missing_port.log | the same with the final SDC's clock on a port clock_in that does not exist | read_timing fails: the clock has no port |
| flow_report_no_clock.log | the same with the final SDC's clocks and delays taken out | read_timing fails: no clock, 1e30 s slack |
| keep_run/cal_typical_27C_1MHZ.log | what `signoff sim` printed for `make cal` at typical, 27 C, 1 MHz band | keep_run relays the seven typical rows, not the crossing rows |
| keep_run/cal_typical_27C_1MHZ/command.log | the cal bench's own output of that run | code 28, 1.00632 MHz, 41.99 dB at 5 MHz |
| keep_run/cal_typical_27C_5MHZ.log | what `signoff sim` printed for `make cal BAND=5MHZ` at typical | keep_run prints no row |
| keep_run/cal_typical_27C_5MHZ/command.log | the cal bench's own output of that run | code 24, 4.97769 MHz, 42.36 dB at 25 MHz |
| keep_run/cal_slow_-40C_1MHZ.log, keep_run/cal_slow_-40C_1MHZ/command.log | `make cal CORNER=slow` at -40 C: signoff's lines and the bench's output | six rows shown, no crossing row; code 19, -2.567% |
| keep_run/cal_slow_85C_1MHZ.log, keep_run/cal_slow_85C_1MHZ/command.log | `make cal CORNER=slow TEMP=85`: signoff's lines and the bench's output | only cal_error_slowest shown; code 54, -0.55% |
| startup_garbled.txt | a start-up record (six vectors) with a letter O in its fourth data line | startup.read_record fails: garbled |
