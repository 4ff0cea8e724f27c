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
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 5.000 0.000 75.000 3.000 ;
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
        RECT 5.000 0.000 75.000 3.000 ;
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
        RECT 5.000 0.000 75.000 3.000 ;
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
        RECT 5.000 0.000 75.000 3.000 ;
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
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 5.900 66.000 23.930 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 25.930 66.000 43.955 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 45.955 66.000 63.985 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 65.985 66.000 84.015 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 86.015 66.000 104.045 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 106.045 66.000 124.070 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 126.070 66.000 144.100 91.500 ;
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
        RECT 5.900 93.500 23.930 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 25.930 93.500 43.955 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 45.955 93.500 63.985 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 65.985 93.500 84.015 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 86.015 93.500 104.045 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 106.045 93.500 124.070 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 126.070 93.500 144.100 119.000 ;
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
    LAYER Metal3 ;
        RECT 0.000 0.000 150.000 178.000 ;
    LAYER Metal4 ;
        RECT 0.000 0.000 150.000 178.000 ;
    LAYER Metal5 ;
        RECT 0.000 0.000 150.000 178.000 ;
    LAYER TopMetal1 ;
        RECT 0.000 0.000 150.000 178.000 ;
    LAYER TopMetal2 ;
        RECT 0.000 0.000 150.000 178.000 ;
    LAYER Via1 ;
        RECT 0.000 0.000 150.000 180.000 ;
    LAYER Via2 ;
        RECT 0.000 0.000 150.000 180.000 ;
    LAYER Via3 ;
        RECT 0.000 0.000 150.000 178.000 ;
    LAYER Via4 ;
        RECT 0.000 0.000 150.000 178.000 ;
    LAYER TopVia1 ;
        RECT 0.000 0.000 150.000 178.000 ;
    LAYER TopVia2 ;
        RECT 0.000 0.000 150.000 178.000 ;
  END
END fidrail_clamp_tso_hv

END LIBRARY
