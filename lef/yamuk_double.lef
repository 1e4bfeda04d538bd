VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
SITE yamuk_double
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.460 BY 5.440 ;
END yamuk_double
END LIBRARY

