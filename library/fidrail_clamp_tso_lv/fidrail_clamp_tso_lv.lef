VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fidrail_clamp_tso_lv
    CLASS PAD POWER ;
    ORIGIN 0.000 0.000 ;
    FOREIGN fidrail_clamp_tso_lv 0.000 0.000 ;
    SIZE 110.000 BY 180.000 ;
    SYMMETRY X Y R90 ;
    SITE sg13g2_ioSite ;
  PIN iovdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 110.000 91.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 93.500 110.000 119.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 66.000 110.000 91.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 93.500 110.000 119.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 66.000 110.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 93.500 110.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 66.000 110.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 93.500 110.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 67.500 3.900 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 106.100 67.500 110.000 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 95.000 3.900 117.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 106.100 95.000 110.000 117.500 ;
    END
  END iovdd
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 110.000 32.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.500 110.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 126.000 110.000 134.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 7.000 110.000 32.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.500 110.000 60.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 126.000 110.000 134.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.000 110.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 34.500 110.000 60.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 126.000 110.000 134.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 7.000 110.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 34.500 110.000 60.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 126.000 110.000 134.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 8.500 3.900 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 106.100 8.500 110.000 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 36.000 3.900 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 106.100 36.000 110.000 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 127.500 3.900 132.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 106.100 127.500 110.000 132.500 ;
    END
  END iovss
  PIN vdd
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
        RECT 0.000 160.000 107.600 168.400 ;
        RECT 107.600 160.000 110.000 178.000 ;
        RECT 0.000 168.400 2.400 177.100 ;
        RECT 0.000 177.100 107.600 178.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 140.000 110.000 155.800 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 140.000 110.000 158.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 140.000 110.000 158.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 5.900 140.000 28.950 158.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 30.950 140.000 54.000 158.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 56.000 140.000 79.050 158.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 81.050 140.000 104.100 158.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 107.600 140.400 ;
        RECT 107.600 140.000 110.000 158.000 ;
        RECT 0.000 140.400 2.400 148.600 ;
        RECT 0.000 148.600 107.600 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.200 110.000 178.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 160.000 110.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 160.000 110.000 178.000 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
        RECT 0.000 0.000 110.000 180.000 ;
    LAYER Metal2 ;
        RECT 0.000 0.000 110.000 180.000 ;
    LAYER Metal3 ;
        RECT 0.000 0.000 110.000 178.000 ;
    LAYER Metal4 ;
        RECT 0.000 0.000 110.000 178.000 ;
    LAYER Metal5 ;
        RECT 0.000 0.000 110.000 178.000 ;
    LAYER TopMetal1 ;
        RECT 0.000 0.000 110.000 178.000 ;
    LAYER TopMetal2 ;
        RECT 0.000 0.000 110.000 178.000 ;
    LAYER Via1 ;
        RECT 0.000 0.000 110.000 180.000 ;
    LAYER Via2 ;
        RECT 0.000 0.000 110.000 180.000 ;
    LAYER Via3 ;
        RECT 0.000 0.000 110.000 178.000 ;
    LAYER Via4 ;
        RECT 0.000 0.000 110.000 178.000 ;
    LAYER TopVia1 ;
        RECT 0.000 0.000 110.000 178.000 ;
    LAYER TopVia2 ;
        RECT 0.000 0.000 110.000 178.000 ;
  END
END fidrail_clamp_tso_lv

END LIBRARY
