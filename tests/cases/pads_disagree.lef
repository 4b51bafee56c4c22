VERSION 5.7 ;

MACRO pad_in
    CLASS PAD INPUT ;
    SIZE 80.000 BY 20.000 ;
  PIN p2c
    PORT
      LAYER Metal2 ;
        RECT 39.750 19.000 40.250 20.000 ;
    END
  END p2c
END pad_in

MACRO pad_out
    CLASS PAD OUTPUT ;
    SIZE 75.000 BY 20.000 ;
  PIN c2p
    PORT
      LAYER Metal2 ;
        RECT 37.250 19.000 37.750 20.000 ;
    END
  END c2p
END pad_out

END LIBRARY
