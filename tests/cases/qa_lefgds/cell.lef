# lg_cell of the LEF-against-GDS tests: the LEF whose GDS tests/cases/qa_lefgds/make_gds.py draws, its numbers taken from that script
VERSION 5.7 ;

MACRO lg_cell
  CLASS CORE ;
  FOREIGN lg_cell ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lg_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.520 0.500 0.690 1.500 ;
      LAYER met1 ;
        RECT 0.460 0.600 0.750 1.400 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.190 1.570 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.000 0.300 1.170 1.900 ;
        RECT 1.170 1.700 1.300 1.900 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.200 0.700 0.370 1.600 ;
      LAYER met1 ;
        RECT 0.100 1.500 0.390 1.900 ;
  END
END lg_cell

END LIBRARY
