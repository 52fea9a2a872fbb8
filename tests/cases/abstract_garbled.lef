# ----------------------------------------------------------------------------
# abstract_garbled.lef  a pin rectangle with three numbers
# ----------------------------------------------------------------------------
MACRO garbled
  SIZE 1.380 BY 2.720 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.235 ;
    END
  END A
END garbled
