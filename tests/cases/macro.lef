VERSION 5.7 ;
MACRO block
  CLASS BLOCK ;
  ORIGIN 0.000 100.000 ;
  SIZE 200.000 BY 150.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 190.000 -60.000 200.000 -40.000 ;
    END
  END vdd
  PIN lp
    DIRECTION INOUT ;
    PORT
      LAYER met3 ;
        RECT 0.000 10.000 5.000 17.000 ;
    END
  END lp
  PIN outp
    DIRECTION OUTPUT ;
    PORT
      LAYER met5 ;
        RECT 70.000 30.000 72.000 50.000 ;
    END
  END outp
  OBS
    LAYER met1 ;
      RECT 0.000 -100.000 200.000 50.000 ;
  END
END block
END LIBRARY
