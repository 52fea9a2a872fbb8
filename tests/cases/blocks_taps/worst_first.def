VERSION 5.8 ;
DESIGN worst_first ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 unithd 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 10880 N DO 20 BY 1 STEP 460 0 ;
COMPONENTS 4 ;
    - TAP_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 0 0 ) N ;
    - TAP_0_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 8740 0 ) N ;
    - TAP_1_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 0 10880 ) N ;
    - TAP_1_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 7820 10880 ) N ;
END COMPONENTS
END DESIGN
