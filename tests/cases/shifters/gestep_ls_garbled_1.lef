# A shifter abstract whose SIZE lost its height.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gestep_ls_garbled_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gestep_ls_garbled_1 0 0 ;
  SIZE 12.48 BY ;
  SYMMETRY X Y ;
  SITE gestep_hv ;
END gestep_ls_garbled_1

END LIBRARY
