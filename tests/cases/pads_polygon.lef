VERSION 5.7 ;

MACRO pad_in
    CLASS PAD INPUT ;
    SIZE 80.000 BY 20.000 ;
  PIN p2c
    PORT
      LAYER Metal3 ;
        POLYGON 60.000 10.000 61.000 10.000 61.000 19.000 63.850 19.000 63.850 20.000 60.000 20.000 ;
    END
  END p2c
END pad_in

END LIBRARY
