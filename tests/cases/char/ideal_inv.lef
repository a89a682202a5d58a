# a stand-in cell's abstract: only its SIZE is read
MACRO ideal_inv
  CLASS CORE ;
  SIZE 0.92 BY 2.38 ;
END ideal_inv
