VERSION 5.8 ;
DESIGN no_tap ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 unithd 0 0 N DO 20 BY 1 STEP 460 0 ;
COMPONENTS 1 ;
    - stage_1_seam_inv_1 seam_inv_1 + PLACED ( 920 0 ) N ;
END COMPONENTS
END DESIGN
