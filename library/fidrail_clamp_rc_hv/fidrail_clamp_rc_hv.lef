VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fidrail_clamp_rc_hv
    CLASS PAD POWER ;
    ORIGIN 0.000 0.000 ;
    FOREIGN fidrail_clamp_rc_hv 0.000 0.000 ;
    SIZE 100.000 BY 180.000 ;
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
        RECT 0.000 66.000 100.000 91.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 93.500 100.000 119.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 66.000 100.000 91.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 93.500 100.000 119.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 66.000 100.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 93.500 100.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 66.000 100.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 93.500 100.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 5.900 66.000 18.935 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 20.935 66.000 33.965 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 35.965 66.000 49.000 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 51.000 66.000 64.035 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 66.035 66.000 79.065 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 81.065 66.000 94.100 91.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 67.500 3.900 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 96.100 67.500 100.000 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 5.900 93.500 18.935 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 20.935 93.500 33.965 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 35.965 93.500 49.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 51.000 93.500 64.035 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 66.035 93.500 79.065 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 81.065 93.500 94.100 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 95.000 3.900 117.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 96.100 95.000 100.000 117.500 ;
    END
  END iovdd
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 100.000 32.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.500 100.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 126.000 100.000 134.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 7.000 100.000 32.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.500 100.000 60.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 126.000 100.000 134.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.000 100.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 34.500 100.000 60.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 126.000 100.000 134.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 7.000 100.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 34.500 100.000 60.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 126.000 100.000 134.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 8.500 3.900 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 96.100 8.500 100.000 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 36.000 3.900 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 96.100 36.000 100.000 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 127.500 3.900 132.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 96.100 127.500 100.000 132.500 ;
    END
  END iovss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 100.000 178.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 140.000 100.000 155.800 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 140.000 100.000 158.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 140.000 100.000 158.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 100.000 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.200 100.000 178.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 160.000 100.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 160.000 100.000 178.000 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
        RECT 0.000 0.000 100.000 180.000 ;
    LAYER Metal2 ;
        RECT 0.000 0.000 100.000 180.000 ;
    LAYER Metal3 ;
        RECT 0.000 0.000 100.000 178.000 ;
    LAYER Metal4 ;
        RECT 0.000 0.000 100.000 178.000 ;
    LAYER Metal5 ;
        RECT 0.000 0.000 100.000 178.000 ;
    LAYER TopMetal1 ;
        RECT 0.000 0.000 100.000 178.000 ;
    LAYER TopMetal2 ;
        RECT 0.000 0.000 100.000 178.000 ;
    LAYER Via1 ;
        RECT 0.000 0.000 100.000 180.000 ;
    LAYER Via2 ;
        RECT 0.000 0.000 100.000 180.000 ;
    LAYER Via3 ;
        RECT 0.000 0.000 100.000 178.000 ;
    LAYER Via4 ;
        RECT 0.000 0.000 100.000 178.000 ;
    LAYER TopVia1 ;
        RECT 0.000 0.000 100.000 178.000 ;
    LAYER TopVia2 ;
        RECT 0.000 0.000 100.000 178.000 ;
  END
END fidrail_clamp_rc_hv

END LIBRARY
