VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fidrail_clamp_tso_hv
    CLASS PAD POWER ;
    ORIGIN 0.000 0.000 ;
    FOREIGN fidrail_clamp_tso_hv 0.000 0.000 ;
    SIZE 150.000 BY 180.000 ;
    SYMMETRY X Y R90 ;
    SITE sg13g2_ioSite ;
  PIN iovdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 40.000 0.000 110.000 3.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 40.000 0.000 110.000 3.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 150.000 91.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 93.500 150.000 119.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 40.000 0.000 110.000 3.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 66.000 150.000 91.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 93.500 150.000 119.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 40.000 0.000 110.000 3.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 66.000 150.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 93.500 150.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 40.000 0.000 110.000 3.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 66.000 150.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 93.500 150.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 40.000 0.000 110.000 3.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 67.500 3.900 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 146.100 67.500 150.000 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 95.000 3.900 117.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 146.100 95.000 150.000 117.500 ;
    END
  END iovdd
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 150.000 32.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.500 150.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 126.000 150.000 134.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 7.000 150.000 32.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.500 150.000 60.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 126.000 150.000 134.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.000 150.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 34.500 150.000 60.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 126.000 150.000 134.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 7.000 150.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 34.500 150.000 60.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 126.000 150.000 134.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 8.500 3.900 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 146.100 8.500 150.000 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 36.000 3.900 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 146.100 36.000 150.000 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 127.500 3.900 132.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 146.100 127.500 150.000 132.500 ;
    END
  END iovss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 150.000 178.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 140.000 150.000 155.800 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 140.000 150.000 158.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 140.000 150.000 158.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 150.000 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.200 150.000 178.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 160.000 150.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 160.000 150.000 178.000 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
        RECT 0.000 0.000 150.000 180.000 ;
    LAYER Metal2 ;
        RECT 0.000 0.000 150.000 180.000 ;
    LAYER TopMetal2 ;
        RECT 5.900 0.000 27.265 119.000 ;
        RECT 29.265 0.000 40.000 119.000 ;
        RECT 110.000 0.000 120.735 119.000 ;
        RECT 122.735 0.000 144.100 119.000 ;
        RECT 40.000 3.000 50.635 119.000 ;
        RECT 52.635 3.000 74.000 119.000 ;
        RECT 76.000 3.000 97.365 119.000 ;
        RECT 99.365 3.000 110.000 119.000 ;
  END
END fidrail_clamp_tso_hv

END LIBRARY
