# Test input: a LEF abstract of the core with EN left out.
VERSION 5.7 ;
MACRO chivra
  CLASS BLOCK ;
  SIZE 521.170 BY 151.880 ;
  PIN RFIN
    DIRECTION INOUT ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END RFIN
  PIN RFOUT
    DIRECTION INOUT ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END RFOUT
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END VSS
END chivra
END LIBRARY
