# Written by plhv.lef (python -m plhv.lef) from plhv/layout/row.py; regenerate, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE plhv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.2 ;
END plhv_site

END LIBRARY
