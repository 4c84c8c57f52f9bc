dervish-rx input match with and without the shunt coil Lm, high gain (datasheet only)

* Datasheet only: no row judges this deck. It is run by make datasheet
* through a configuration that it writes under build/datasheet.
* The LNA is the sparams bench's, in-band coils and HI at VDD. The second
* sweep removes Lm by opening both branches of its coil model (series
* resistor and inductor, parallel resistor), which leaves RF_IN on C_in
* and the port alone.

.include circuits/lna_core.sp
.include circuits/lna.sp
.include circuits/coil.sp

vsup vdd 0 {vdd}
iiref vdd iref dc 100u
vhi hi 0 {vdd}

vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50
xdut in out vdd 0 0 iref hi vdd lna

.control
set num_threads=1
set filetype=ascii
set strict_errorhandling

* 25 MHz steps, as the sparams bench's in-band sweep
sp lin 381 0.5e9 10e9
write lm_with.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
let s11_db = db(s_1_1)
meas sp s11_with_lm_max_db max s11_db from=3.1e9 to=4.9e9

alter r.xdut.xlm.rs resistance=1e15
alter r.xdut.xlm.rp resistance=1e15
sp lin 381 0.5e9 10e9
write lm_without.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
let s11_db = db(s_1_1)
meas sp s11_without_lm_max_db max s11_db from=3.1e9 to=4.9e9
.endc
.end
