# The tiny test library's site, for the kit's runs on the cells that Magic draws
VERSION 5.7 ;
SITE tiny_site
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 2.380 ;
END tiny_site
END LIBRARY
