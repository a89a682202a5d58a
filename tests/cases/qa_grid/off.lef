# One value off the 0.005 um grid on each line of a geometric statement, by one nm or less
VERSION 5.7 ;
SITE qa_site
  CLASS CORE ;
  SIZE 0.461 BY 2.380 ;
END qa_site
MACRO qa_cell
  CLASS CORE ;
  FOREIGN qa_cell 0.000 -0.001 ;
  ORIGIN 0.001 0.000 ;
  SIZE 0.920 BY 2.381 ;
  SITE qa_site ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.000 0.000 0.171 0.340 ;
        POLYGON 0.300 0.500 0.600 0.500 0.600 0.9005 0.300 0.900 ;
      LAYER met1 ;
        WIDTH 0.141 ;
        PATH 0.230 0.170 -0.231 2.210 ;
    END
  END A
  OBS
    LAYER li1 ;
      RECT 0.600 0.085 0.770 0.6551 ;
      RECT 0.600 0.085 0.770 0.655 ;
  END
END qa_cell
END LIBRARY
