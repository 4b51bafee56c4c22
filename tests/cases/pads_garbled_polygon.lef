VERSION 5.7 ;

MACRO pad_in
    CLASS PAD INPUT ;
    SIZE 80.000 BY 20.000 ;
  PIN p2c
    PORT
      LAYER Metal3 ;
        POLYGON 60.000 10.000 61.000 10.000 61.000 ;
    END
  END p2c
END pad_in

END LIBRARY
