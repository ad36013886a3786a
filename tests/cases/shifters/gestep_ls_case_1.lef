# A shifter abstract for the area reader, cut down to its size.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gestep_ls_case_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gestep_ls_case_1 0 0 ;
  SIZE 12.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE gestep_hv ;
END gestep_ls_case_1

END LIBRARY
