VERSION 5.7 ;

MACRO pad_io
    CLASS PAD INOUT ;
    ORIGIN 0.000 0.000 ;
    SIZE 80.000 BY 20.000 ;
  PIN c2p
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 20.000 19.000 20.500 20.000 ;
    END
  END c2p
  PIN p2c
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal3 ;
        RECT 50.000 19.500 51.000 20.000 ;
    END
  END p2c
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      # short of the core edge
      LAYER Metal2 ;
        RECT 2.000 10.000 78.000 19.000 ;
    END
  END vss
END pad_io

MACRO pad_bare
    CLASS PAD POWER ;
    ORIGIN 0.000 0.000 ;
    SIZE 80.000 BY 20.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 19.000 80.000 20.000 ;
    END
  END vdd
END pad_bare

MACRO filler
    CLASS PAD SPACER ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.000 BY 20.000 ;
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 19.000 10.000 20.000 ;
    END
  END vss
END filler

END LIBRARY
