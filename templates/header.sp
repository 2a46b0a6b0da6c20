* paceline {{deck}} deck for {{cell}} at {{corner}}
* rendered from templates/header.sp and templates/{{deck}}_point.sp

.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

* supplies
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0

* stimulus, every source is altered per point
{{sources}}

* cell and load
{{instance}}
cload {{output}} 0 {{load}}
.save {{saves}}

.control
set num_threads=1
set numdgt=12
{{points}}
echo "deck end"
quit
.endc
.end
