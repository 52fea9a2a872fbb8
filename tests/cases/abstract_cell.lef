# ----------------------------------------------------------------------------
# abstract_cell.lef  two macros, one pin off the li1 track grid
# ----------------------------------------------------------------------------
VERSION 5.7 ;
MACRO on_track
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.235 1.275 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.100 0.100 0.300 0.300 ;
  END
END on_track
MACRO off_track
  SIZE 0.920 BY 2.720 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.610 0.850 0.780 1.530 ;
    END
  END Y
END off_track
END LIBRARY
