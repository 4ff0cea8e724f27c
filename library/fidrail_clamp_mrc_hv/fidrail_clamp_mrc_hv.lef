VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fidrail_clamp_mrc_hv
    CLASS PAD POWER ;
    ORIGIN 0.000 0.000 ;
    FOREIGN fidrail_clamp_mrc_hv 0.000 0.000 ;
    SIZE 126.000 BY 180.000 ;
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
        RECT 0.000 66.000 126.000 91.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 93.500 126.000 119.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 66.000 126.000 91.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 93.500 126.000 119.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 66.000 126.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 93.500 126.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 66.000 126.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 93.500 126.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 5.900 66.000 23.265 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 25.265 66.000 42.635 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 44.635 66.000 62.000 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 64.000 66.000 81.365 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 83.365 66.000 100.735 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 102.735 66.000 120.100 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 67.500 3.900 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 122.100 67.500 126.000 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 5.900 93.500 23.265 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 25.265 93.500 42.635 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 44.635 93.500 62.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 64.000 93.500 81.365 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 83.365 93.500 100.735 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 102.735 93.500 120.100 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 95.000 3.900 117.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 122.100 95.000 126.000 117.500 ;
    END
  END iovdd
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 126.000 32.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.500 126.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 126.000 126.000 134.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 7.000 126.000 32.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.500 126.000 60.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 126.000 126.000 134.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.000 126.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 34.500 126.000 60.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 126.000 126.000 134.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 7.000 126.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 34.500 126.000 60.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 126.000 126.000 134.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 8.500 3.900 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 122.100 8.500 126.000 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 36.000 3.900 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 122.100 36.000 126.000 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 127.500 3.900 132.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 122.100 127.500 126.000 132.500 ;
    END
  END iovss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 126.000 178.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 140.000 126.000 155.800 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 140.000 126.000 158.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 140.000 126.000 158.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 126.000 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.200 126.000 178.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 160.000 126.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 160.000 126.000 178.000 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
        RECT 0.000 0.000 126.000 180.000 ;
    LAYER Metal2 ;
        RECT 0.000 0.000 126.000 180.000 ;
    LAYER Metal3 ;
        RECT 0.000 0.000 126.000 178.000 ;
    LAYER Metal4 ;
        RECT 0.000 0.000 126.000 178.000 ;
    LAYER Metal5 ;
        RECT 0.000 0.000 126.000 178.000 ;
    LAYER TopMetal1 ;
        RECT 0.000 0.000 126.000 178.000 ;
    LAYER TopMetal2 ;
        RECT 0.000 0.000 126.000 178.000 ;
    LAYER Via1 ;
        RECT 0.000 0.000 126.000 180.000 ;
    LAYER Via2 ;
        RECT 0.000 0.000 126.000 180.000 ;
    LAYER Via3 ;
        RECT 0.000 0.000 126.000 178.000 ;
    LAYER Via4 ;
        RECT 0.000 0.000 126.000 178.000 ;
    LAYER TopVia1 ;
        RECT 0.000 0.000 126.000 178.000 ;
    LAYER TopVia2 ;
        RECT 0.000 0.000 126.000 178.000 ;
  END
END fidrail_clamp_mrc_hv

END LIBRARY
