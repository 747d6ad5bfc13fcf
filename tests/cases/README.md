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
| startup_garbled.txt | a start-up record (six vectors) with a letter O in its fourth data line | startup.read_record fails: garbled |
