VERSION 5.7 ;

SITE padSite
    CLASS PAD ;
    SIZE 1.00 BY 20.00 ;
END padSite

END LIBRARY
