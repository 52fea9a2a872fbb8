VERSION 5.8 ;
DESIGN hand ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 unithd 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 20 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 0 5440 N DO 20 BY 1 STEP 460 0 ;
COMPONENTS 7 ;
    - TAP_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 0 0 ) N ;
    - TAP_0_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST
      + FIXED ( 8740 0 ) N ;
    - TAP_1_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 8740 2720 ) FS ;
    - TAP_2_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 0 5440 ) N ;
    - TAP_2_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4140 5440 ) N ;
    - TAP_2_2 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 8740 5440 ) N ;
    - stage_1_seam_inv_1 seam_inv_1
      + PLACED ( 920 2720 ) FS ;
END COMPONENTS
END DESIGN
