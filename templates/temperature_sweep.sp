* paceline temperature sweep of {{cell}}, process {{process}} at {{vdd}} V
* ---------------------------------------------------------------------------
* temperature_sweep.sp  one transient a temperature in one session
* ---------------------------------------------------------------------------

.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{first}}
.options {{options}}

* supplies
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0

* stimulus, the same at every temperature
{{sources}}

* cell and load
{{instance}}
cload {{output}} 0 {{load}}

* 1 mA into 1 kOhm with tc1 = 1e-3 per C about tnom = {{probe_tnom}} C, so v(tprobe)
* gives the temperature at which each transient evaluated its devices
itemp 0 tprobe dc 1m
rtemp tprobe 0 rprobe r=1k
.model rprobe r (tc1=1e-3 tnom={{probe_tnom}})
.save {{saves}} v(tprobe)

.control
set num_threads=1
set numdgt=12

* ng_nomodcheck would silence the BSIM4 parameter checks
if $?ng_nomodcheck
  let modcheck = 0
else
  let modcheck = 1
end
echo "result checks"
print modcheck

* one transient a temperature
foreach temperature {{temperatures}}
  option temp=$temperature
  echo "point $temperature"
  tran {{tstep}} {{tstop}}
  let tlast = time[length(time)-1]
  meas tran probe_m find v(tprobe) at={{probe_time}}
  let probe = probe_m
{{measures}}
  print tlast probe {{figures}}
  destroy all
end
echo "deck end"
quit
.endc
.end
