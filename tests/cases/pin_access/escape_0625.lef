VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
# Pin A: one 0.17 li1 square on the 1.19 track; met1 obstructions 0.30 from the via centre west, north and south, 0.625 east: the met1 escape OpenROAD asks of an access point reaches 0.49 (0.63 with m1.2).
MACRO probe
  CLASS CORE ;
  FOREIGN probe ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.915 1.105 2.085 1.275 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.600 2.960 ;
    END
  END VPWR
  OBS
      LAYER met1 ;
        RECT 1.560 0.590 1.700 1.790 ;
        RECT 1.000 1.490 2.300 1.630 ;
        RECT 1.000 0.750 2.300 0.890 ;
        RECT 2.625 0.590 2.765 1.790 ;
  END
END probe
END LIBRARY
