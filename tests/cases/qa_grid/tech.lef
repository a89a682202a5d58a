# A small technology LEF on the 0.005 um grid, with the LAYER statements whose lengths the reader keeps
VERSION 5.7 ;
MANUFACTURINGGRID 0.005 ;
SITE qa_site
  CLASS CORE ;
  SIZE 0.460 BY 2.380 ;
END qa_site
LAYER nwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE NWELL ; END nwell" ;
END nwell
LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.46 0.34 ;
  OFFSET 0.23 0.17 ;
  WIDTH 0.17 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.17 ;
  AREA 0.0561 ;
  RESISTANCE RPERSQ 12.8 ;
END li1
LAYER mcon
  TYPE CUT ;
  WIDTH 0.17 ;
  SPACING 0.19 ;
  ENCLOSURE ABOVE 0.03 0.06 ;
END mcon
LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.34 ;
  OFFSET 0.17 ;
  WIDTH 0.14 ;
  MINWIDTH 0.14 ;
  SPACING 0.14 ;
  SPACING 0.28 RANGE 3.005 100 ;
  AREA 0.083 ;
  EDGECAPACITANCE 40.567E-6 ;
END met1
VIA L1M1_PR DEFAULT
  LAYER mcon ;
  RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;
  RECT -0.145 -0.115 0.145 0.115 ;
END L1M1_PR
VIARULE L1M1_PR GENERATE
  LAYER li1 ;
  ENCLOSURE 0 0 ;
  LAYER mcon ;
  RECT -0.085 -0.085 0.085 0.085 ;
  SPACING 0.36 BY 0.36 ;
END L1M1_PR
END LIBRARY
