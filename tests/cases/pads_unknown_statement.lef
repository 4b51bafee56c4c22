VERSION 5.7 ;

SITE padSite
    CLASS PAD ;
    SYMMETRY R90 ;
    SIZE 1.00 BY 20.00 ;
END padSite

MACRO pad_in
    CLASS PAD INPUT ;
    ORIGIN 0.000 0.000 ;
    FOREIGN pad_in 0.000 0.000 ;
    SIZE 80.000 BY 20.000 ;
    SYMMETRY X Y R90 ;
    ORIENT N ;
    SITE padSite ;
  PIN p2c
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 63.600 19.000 63.850 20.000 ;
    END
  END p2c
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      # short of the core edge
      LAYER Metal2 ;
        RECT 68.000 10.000 68.500 19.500 ;
    END
    PORT
      # not a kit pin layer
      LAYER Metal1 ;
        RECT 68.000 19.000 68.500 20.000 ;
    END
  END pad
  OBS
      LAYER Metal2 ;
        RECT 68.000 19.000 68.500 20.000 ;
  END
END pad_in

MACRO pad_out
    CLASS PAD OUTPUT ;
    ORIGIN 0.000 0.000 ;
    SIZE 80.000 BY 20.000 ;
  PIN c2p
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT 39.750 19.500 40.250 20.000 ;
    END
  END c2p
END pad_out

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
