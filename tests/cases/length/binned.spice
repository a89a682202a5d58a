* two bins of case_nfet at W = 0.36 um that ngspice can run, lmax 0.18 um and 0.25 um
.subckt case_nfet d g s b
+
.param l = 1 w = 1
mcase_nfet d g s b case_nfet__model l = {l} w = {w}
.model case_nfet__model.0 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.6e-07 wmax = 3.9e-07
+ level = 54.0 version = 4.5
.model case_nfet__model.1 nmos
+ lmin = 2.0e-07 lmax = 2.5e-07 wmin = 3.6e-07 wmax = 3.9e-07
+ level = 54.0 version = 4.5
.ends case_nfet
