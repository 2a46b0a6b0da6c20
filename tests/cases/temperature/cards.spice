* ---------------------------------------------------------------------------
* cards.spice  model subcircuits with and without temperature terms
* ---------------------------------------------------------------------------

* two bins: the first carries ute and lkt1, the second neither
.subckt  case_nfet  d g s b  mult=1
.param  l = 1 w = 1
Mcase_nfet  d g s b case_model l = {l} w = {w}

.model case_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 4E-7
+ wmax = 1E-6 version = 4.5
* a comment between continuation lines
+ vth0 = 0.52 tnom = 30 kt1 = -0.31 lkt1 = 2.5E-9
+ ute = -1.8 at = 1.4E5 tcj = 7.92E-4

.model case_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4E-7
+ wmax = 1E-6 version = 4.5
+ vth0 = {0.5+0.01} tnom=30 kt1=-0.42
+ at = 9E4 tcj = 7.92E-4
.ends case_nfet

* one card with no bin limits, parentheses round its list
.subckt case_pfet d g s b
Mcase_pfet d g s b case_pmodel
.model case_pmodel pmos (level = 54 tnom = 30 kt1 = -0.5 kt2 = -0.04)
.ends case_pfet
