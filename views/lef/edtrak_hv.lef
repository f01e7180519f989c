VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
SITE edtrak_hv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.440 ;
END edtrak_hv
END LIBRARY
