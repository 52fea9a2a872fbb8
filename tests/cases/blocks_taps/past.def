VERSION 5.8 ;
DESIGN past ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 unithd 0 0 N DO 62 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - TAP_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 0 0 ) N ;
    - TAP_0_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 27888 0 ) N ;
END COMPONENTS
END DESIGN
