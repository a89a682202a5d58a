# A cell of the tiny library on a site other than the template's, which can't stand in its rows
VERSION 5.7 ;
MACRO tiny_other_1
  CLASS CORE ;
  FOREIGN tiny_other_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y ;
  SITE other_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
END tiny_other_1
END LIBRARY
