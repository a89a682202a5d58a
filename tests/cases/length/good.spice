* two bins of case_nfet, laid out as the kit's special models are
.subckt  case_nfet d g s b
+
.param  l = 1 w = 1
mcase_nfet d g s b case_nfet__model l = {l} w = {w}
.model case_nfet__model.0 nmos
* Model Flag Parameters
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.9e-07 wmax = 4.2e-7
+ level = 54.0
.model case_nfet__model.1 nmos
* Model Flag Parameters
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.6e-07 wmax = 3.9e-7
+ level = 54.0
.ends case_nfet
