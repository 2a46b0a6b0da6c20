* paceline whole-path deck of {{pipeline}} ({{library}}) at {{corner}}
* ---------------------------------------------------------------------------
* path_deck.sp  whole-path deck of one pipeline and corner
* ---------------------------------------------------------------------------

.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

* supplies
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0

* scan pins
* The netlist ties SCE and SCD low. Here SCE is high and each SCD sits at
* its register's preset through the first clock pulse, and both fall to 0 V
* at {{release}} s, long before the launch. This is the only place the deck
* departs from the netlist's ties.
{{scan_sources}}

* data input and one ideal clock a register, altered per run and trial
{{sources}}

* pipeline, loaded by its own gates alone
{{instances}}
.save {{saves}}

.control
set num_threads=1
set numdgt=12
{{runs}}
echo "deck end"
quit
.endc
.end
