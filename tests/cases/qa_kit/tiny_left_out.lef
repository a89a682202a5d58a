# Cells of the tiny library that can't stand in its rows: two rows high, no X symmetry, an end cap, and a
# width of one and a half sites
VERSION 5.7 ;
MACRO tiny_double_1
  CLASS CORE ;
  FOREIGN tiny_double_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.760 ;
  SYMMETRY X Y ;
  SITE tiny_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
END tiny_double_1
MACRO tiny_no_x_1
  CLASS CORE ;
  FOREIGN tiny_no_x_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY Y ;
  SITE tiny_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
END tiny_no_x_1
MACRO tiny_endcap_1
  CLASS ENDCAP PRE ;
  FOREIGN tiny_endcap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y ;
  SITE tiny_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
END tiny_endcap_1
MACRO tiny_half_1
  CLASS CORE ;
  FOREIGN tiny_half_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.690 BY 2.380 ;
  SYMMETRY X Y ;
  SITE tiny_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.690 0.240 ;
    END
  END VGND
END tiny_half_1
END LIBRARY
