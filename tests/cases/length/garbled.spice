* case_nfet with a garbled lmax
.subckt  case_nfet d g s b
mcase_nfet d g s b case_nfet__model l = 0.15 w = 0.36
.model case_nfet__model.0 nmos
+ lmin = 1.5e-07 lmax = 1.8e-O7 wmin = 3.6e-07 wmax = 4.2e-7
.ends case_nfet
