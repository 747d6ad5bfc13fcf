Comparator input capacitance, enabled and powered down

* Supplies and reference
vsupply vdd 0 {vdd}
vlogic_supply vlogic 0 {vlogic}
iref vdd nref 1u
xref nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1

* Filter outputs at 1.3 V through their 80 kOhm source
vinp srcp 0 dc 1.3 ac 1
vinn srcn 0 dc 1.3 ac 0
rsrcp srcp inp 80k
rsrcn srcn inn 80k
cfiltp inp 0 1p
cfiltn inn 0 1p

* Enable and trim code 32
ven en 0 {vdd}
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* Comparator with its real load
xcomp inp inn out en trim5 trim4 trim3 trim2 trim1 trim0 nref vdd 0 comparator
xdown out ylogic vlogic vdd 0 level_down
xload yload ylogic vlogic 0 sg13g2_buf_2

.control
set num_threads=1
save inp inn srcp srcn

* Take each side's input current from its source resistor and remove the filter capacitor
define cin(src, node) 1e15*(imag((src - node)/80k/node)/(2*pi*1e6) - 1e-12)

echo "enabled, inp driven"
ac lin 1 1meg 1meg
let value = cin(v(srcp), v(inp))
set cin_on_p = $&value
alter vinp ac = 0
alter vinn ac = 1
echo "enabled, inn driven"
ac lin 1 1meg 1meg
let value = cin(v(srcn), v(inn))
set cin_on_n = $&value

alter ven dc = 0
echo "powered down, inn driven"
ac lin 1 1meg 1meg
let value = cin(v(srcn), v(inn))
set cin_off_n = $&value
alter vinn ac = 0
alter vinp ac = 1
echo "powered down, inp driven"
ac lin 1 1meg 1meg
let value = cin(v(srcp), v(inp))
set cin_off_p = $&value

echo cin_on_ff = $cin_on_p
echo cin_off_ff = $cin_off_p
echo cinn_on_ff = $cin_on_n
echo cinn_off_ff = $cin_off_n
let delta_p = $cin_on_p - $cin_off_p
let delta_n = $cin_on_n - $cin_off_n
echo cin_delta_ff = $&delta_p
echo cinn_delta_ff = $&delta_n
.endc
.end
