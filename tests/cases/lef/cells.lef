# Made-up macros for the LEF area reader tests
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE unit_case
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END unit_case
MACRO case__nand2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ; # four sites
  SITE unit_case ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.100 0.400 0.400 ;
    END
  END A
END case__nand2
MACRO case__wide
  CLASS CORE ;
  SIZE 2.300
    BY 2.720 ;
END case__wide
MACRO case__garbled
  CLASS CORE ;
  SIZE 1.380 BY 2.7.2 ;
END case__garbled
MACRO case__nosize
  CLASS CORE ;
  SITE unit_case ;
END case__nosize
END LIBRARY
