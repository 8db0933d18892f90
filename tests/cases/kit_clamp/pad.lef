VERSION 5.8 ;
MACRO sg13g2_IOPadIn
    CLASS PAD INPUT ;
    SIZE 80.000 BY 180.000 ;
END sg13g2_IOPadIn
MACRO sg13g2_IOPadVdd
    CLASS PAD POWER ;
    ORIGIN 0.000 0.000 ;
    SIZE 75.000 BY 160.000 ;
    PIN vdd
      PORT
        LAYER Metal3 ;
          RECT 0.000 1.000 75.000 9.000 ;
      END
    END vdd
END sg13g2_IOPadVdd
