# Site and vias of the LEF-against-GDS tests' one-cell library
VERSION 5.7 ;

SITE lg_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END lg_site

SITE lg_double
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.760 ;
END lg_double

VIA lg_mcon DEFAULT
  LAYER li1 ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;
    RECT -0.145 -0.085 0.145 0.085 ;
END lg_mcon

VIA lg_rule
  VIARULE lg_rule_generate ;
  CUTSIZE 0.170 0.170 ;
  LAYERS li1 mcon met1 ;
END lg_rule

END LIBRARY
