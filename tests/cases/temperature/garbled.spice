* ---------------------------------------------------------------------------
* garbled.spice  a model card whose kt1 is not a number
* ---------------------------------------------------------------------------

.subckt  case_nfet  d g s b
Mcase_nfet  d g s b case_model
.model case_model nmos
+ level = 54 tnom = 30 kt1 = -0.3.1 ute = -1.8
.ends case_nfet
