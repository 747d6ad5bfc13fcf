* Tuning current DAC

.subckt tune_dac code5 code4 code3 code2 code1 code0 half band_sel3 band_sel2 band_sel1 band_sel0
+ nref ncas nbias vdd vss

* local unit reference
xcopy copy nref vss vss sg13_hv_nmos w=6u l=6u ng=1 ; same as the bias diode, 1 uA
xcopycas pref ncas copy vss sg13_hv_nmos w=2u l=2u ng=1 ; holds xcopy at the VDS of the bias diode
xpref pref pref vdd vdd sg13_hv_pmos w=16u l=8u ng=2 ; two fingers, large for matching
xploc udrain pref vdd vdd sg13_hv_pmos w=8u l=8u ng=1 ; one finger, half the current into the unit diode
xunit udrain unit vss vss sg13_hv_nmos w=16u l=16u ng=16 ; 16 units, so a unit carries 31 nA

* unit line driver
* The unit gate line carries about 5 pF of long cell gates. A follower drives it, so that the line
* charges within a few microseconds of power-up instead of from the 0.5 uA reference alone, and a
* capacitor on the reference drain keeps this loop stable.
xhelp vdd udrain linedrive vss sg13_hv_nmos w=4u l=1u ng=1 ; follower, gm near 140 uS at 5 uA puts the line pole near 4 MHz
* The dac_loop bench breaks the loop at this zero-volt probe, which keeps its DC point.
vline linedrive unit 0
xhelpsink unit nref vss vss sg13_hv_nmos w=10u l=2u ng=1 ; 5 uA, five reference units
xcomp udrain vss cap_cmim w=26u l=26u ; 0.99 pF, crossover near 0.8 MHz for 57 degrees of margin at fast

* base of 42 units
* The 64 codes then span 42 to 105.5 units, 2.5:1, which covers the crossings of process,
* supply, temperature and passives with three sigma of mirror mismatch to spare.
xbase base unit vss vss sg13_hv_nmos w=42u l=16u ng=42 ; 1u by 16u units, long for matching
xbasecas sum ncas base vss sg13_hv_nmos w=42u l=1u ng=42 ; cascode, one finger per unit

* binary cells
* Each cell steers its current between the output and a dump diode at a similar voltage,
* so its cascode source never moves and no charge kicks the unit gate line.
xcell0 cell0 unit vss vss sg13_hv_nmos w=1u l=16u ng=1 ; 1 unit
xcas0 top0 ncas cell0 vss sg13_hv_nmos w=1u l=1u ng=1 ; cascode, one finger per unit
xsw0 sum code0 top0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; small, drop hidden by the cascode
xdump0 dump code0 top0 vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; small, drop hidden by the cascode

xcell1 cell1 unit vss vss sg13_hv_nmos w=2u l=16u ng=2 ; 2 units
xcas1 top1 ncas cell1 vss sg13_hv_nmos w=2u l=1u ng=2 ; cascode
xsw1 sum code1 top1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; to the output
xdump1 dump code1 top1 vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; to the dump diode

xcell2 cell2 unit vss vss sg13_hv_nmos w=4u l=16u ng=4 ; 4 units
xcas2 top2 ncas cell2 vss sg13_hv_nmos w=4u l=1u ng=4 ; cascode
xsw2 sum code2 top2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; to the output
xdump2 dump code2 top2 vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; to the dump diode

xcell3 cell3 unit vss vss sg13_hv_nmos w=8u l=16u ng=8 ; 8 units
xcas3 top3 ncas cell3 vss sg13_hv_nmos w=8u l=1u ng=8 ; cascode
xsw3 sum code3 top3 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; to the output
xdump3 dump code3 top3 vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; to the dump diode

xcell4 cell4 unit vss vss sg13_hv_nmos w=16u l=16u ng=16 ; 16 units
xcas4 top4 ncas cell4 vss sg13_hv_nmos w=16u l=1u ng=16 ; cascode
xsw4 sum code4 top4 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; to the output
xdump4 dump code4 top4 vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; to the dump diode

xcell5 cell5 unit vss vss sg13_hv_nmos w=32u l=16u ng=32 ; 32 units
xcas5 top5 ncas cell5 vss sg13_hv_nmos w=32u l=1u ng=32 ; cascode
xsw5 sum code5 top5 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; to the output
xdump5 dump code5 top5 vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; to the dump diode

* half cell
xcellh cellh unit vss vss sg13_hv_nmos w=1u l=32u ng=1 ; unit width at twice the length
xcash toph ncas cellh vss sg13_hv_nmos w=1u l=1u ng=1 ; cascode
xswh sum half toph vss sg13_hv_nmos w=1u l=0.45u ng=1 ; to the output
xdumph dump half toph vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; to the dump diode

* summing and dump diodes
xsum sum sum vdd vdd sg13_hv_pmos w=24u l=2u ng=12 ; 12 fingers, 0.3 uA each at top code, short for a fast sum node
xdump dump dump vdd vdd sg13_hv_pmos w=24u l=2u ng=12 ; same as xsum, so a cell's top node barely moves

* band legs
* Each leg puts its band's cutoff at the geometric middle of the code range for the middle of
* the crossings' spread, which lies 2% above the typical corner's need.
xleg0 leg0 sum vdd vdd sg13_hv_pmos w=2.62u l=2u ng=1 ; 100 kHz, 0.109 of xsum
xband0 leg0 band_sel0 nbias vss sg13_hv_nmos w=1u l=0.45u ng=1 ; band switch
xleg1 leg1 sum vdd vdd sg13_hv_pmos w=14.02u l=2u ng=7 ; 500 kHz, 0.584 of xsum
xband1 leg1 band_sel1 nbias vss sg13_hv_nmos w=1u l=0.45u ng=1 ; band switch
xleg2 leg2 sum vdd vdd sg13_hv_pmos w=30.6u l=2u ng=15 ; 1 MHz, 1.275 of xsum
xband2 leg2 band_sel2 nbias vss sg13_hv_nmos w=1u l=0.45u ng=1 ; band switch
xleg3 leg3 sum vdd vdd sg13_hv_pmos w=27.43u l=2u ng=13 ; 5 MHz, 1.143 of xsum, 5% above the 1 MHz ratio for its wider spread
xband3 leg3 band_sel3 nbias vss sg13_hv_nmos w=1u l=0.45u ng=1 ; band switch

* tail mirror diode
* One finger of the tail device serves the 5 MHz band and ten fingers the lower bands,
* so the PMOS legs span a ratio of 12 rather than 100. The nine extra fingers are switched
* at the gate, which carries no current and takes their gates off nbias in the 5 MHz band.
xdiode nbias nbias vss vss sg13_hv_nmos w=5u l=5u ng=1 ; one finger of the tail device
xdiodelow nbias low vss vss sg13_hv_nmos w=45u l=5u ng=9 ; nine more fingers for the lower bands
xlow0 nbias band_sel0 low vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gate switch
xlow1 nbias band_sel1 low vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gate switch
xlow2 nbias band_sel2 low vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gate switch
xlowoff low band_sel3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; holds the extra fingers off

* start-up charge path
* Placed last, so that the mismatch draws of the devices above stay as they were.
* xploc alone charges xcomp to the reference drain's point in about 5 us at the slow corner. A 3.5 uA
* kick joins it until a replica of the line follower, which sees the reference drain without the
* line's lag, brings the sense device within a few nUT of the unit line's point. The sense then
* pulls kickgate low, which cuts the kick and the replica's sink together, and the replica's source
* floats up and keeps the sense on, so the path cannot kick again while the supply holds. Only the
* pull-up's 70 nA remains.
xkicksrc kicktop pref vdd vdd sg13_hv_pmos w=12u l=2u ng=2 ; 3.5 uA, three times the W/L of xpref, short to load pref lightly
xkick kicktop kickgate udrain vss sg13_hv_nmos w=2u l=1u ng=1 ; switch, off with its gate at VSS
xkickpull kickgate pref vdd vdd sg13_hv_pmos w=1u l=8u ng=1 ; 62 nA pull-up by ratio, the only current left once started
xkicksense kickgate replica vss vss sg13_hv_nmos w=16u l=8u ng=16 ; twice the W/L of xunit, 16 times the pull-up at the line's point
xreplica vdd udrain replica vss sg13_hv_nmos w=1u l=1u ng=1 ; xhelp at a quarter of its width, for the line's voltage without its load
xrepswitch replica kickgate repsink vss sg13_hv_nmos w=1u l=1u ng=1 ; cuts the replica's sink with the kick
xrepsink repsink nref vss vss sg13_hv_nmos w=1.5u l=6u ng=1 ; 0.25 uA, a fifth of the line density, so the replica reads high and the kick stops short

* re-arm after an outage
* The replica keeps its charge through a supply outage or dip, so two diodes empty it into udrain,
* which falls during an outage, and into the unit line, which the line sink empties when the supply
* returns. Both stay off while the supply holds, with the replica below udrain and 0.2 to 0.3 V
* above the line.
xrearmdrain replica replica udrain vss sg13_hv_nmos w=4u l=1u ng=1 ; twice the W/L of the sense, which then carries half the diode's dying current
xrearmline replica replica unit vss sg13_hv_nmos w=16u l=1u ng=1 ; eight times the W/L of the sense, so the kick returns within 0.5 us of the line emptying

.ends tune_dac
