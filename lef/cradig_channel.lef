# Written by layout/channel.py from the drawn channel, with make layout.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cradig_channel
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cradig_channel 0 0 ;
  SIZE 100.655 BY 306.470 ;
  PIN az
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.100 0.000 4.500 1.000 ;
    END
  END az
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.600 0.000 3.000 1.000 ;
    END
  END clk
  PIN col
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 11.450 0.000 11.850 1.000 ;
    END
  END col
  PIN iin
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 13.650 0.000 14.150 1.000 ;
    END
  END iin
  PIN latched_gain
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.100 0.000 7.500 1.000 ;
    END
  END latched_gain
  PIN nb
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 8.600 0.000 9.000 1.000 ;
    END
  END nb
  PIN pb
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 9.350 0.000 9.750 1.000 ;
    END
  END pb
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.850 0.000 2.250 1.000 ;
    END
  END pd
  PIN rld
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.350 0.000 6.750 1.000 ;
    END
  END rld
  PIN rst
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.350 0.000 3.750 1.000 ;
    END
  END rst
  PIN smp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.600 0.000 6.000 1.000 ;
    END
  END smp
  PIN vdda
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 10.100 0.000 11.100 1.000 ;
    END
  END vdda
  PIN vref
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.350 0.000 0.750 1.000 ;
    END
  END vref
  PIN vssa
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 12.200 0.000 13.200 1.000 ;
    END
  END vssa
  PIN vth
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 1.100 0.000 1.500 1.000 ;
    END
  END vth
  PIN win
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.850 0.000 5.250 1.000 ;
    END
  END win
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 100.655 306.470 ;
    LAYER met1 ;
      RECT 0.000 0.000 100.655 306.470 ;
    LAYER met2 ;
      RECT 0.000 0.000 100.655 306.470 ;
    LAYER met3 ;
      RECT 0.000 1.000 100.655 306.470 ;
      RECT 0.000 0.000 0.050 1.000 ;
      RECT 7.800 0.000 8.300 1.000 ;
      RECT 13.500 0.000 100.655 1.000 ;
    LAYER met4 ;
      RECT 0.000 1.000 100.655 306.470 ;
      RECT 0.000 0.000 13.350 1.000 ;
      RECT 14.450 0.000 100.655 1.000 ;
    LAYER met5 ;
      RECT 0.000 0.000 100.655 306.470 ;
  END
END cradig_channel

END LIBRARY
