VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN libcheck ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60720 59840 ) ;
ROW ROW_0 unithd 5520 5440 N DO 108 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 5520 8160 FS DO 108 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 5520 10880 N DO 108 BY 1 STEP 460 0 ;
COMPONENTS 18 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 5520 5440 ) N ;
    - FILLER_0_101 sky130_fd_sc_hd__fill_4 + SOURCE DIST + PLACED ( 51980 5440 ) N ;
    - FILLER_0_105 sky130_fd_sc_hd__fill_2 + SOURCE DIST + PLACED ( 53820 5440 ) N ;
    - FILLER_0_107 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 54740 5440 ) N ;
    - TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 18400 5440 ) N ;
    - TAP_TAPCELL_ROW_0_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 31280 5440 ) N ;
    - TAP_TAPCELL_ROW_0_2 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 44160 5440 ) N ;
    - TAP_TAPCELL_ROW_1_3 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 31280 8160 ) FS ;
    - TAP_TAPCELL_ROW_2_4 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 18400 10880 ) N ;
    - TAP_TAPCELL_ROW_2_5 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 44160 10880 ) N ;
    - stage_1_seam_inv_1 seam_inv_1 + PLACED ( 5520 29920 ) FS ;
    - stage_2_seam_nand2_1 seam_nand2_1 + PLACED ( 5520 27200 ) N ;
    - stage_3_seam_inv_1 seam_inv_1 + PLACED ( 6900 27200 ) N ;
    - stage_4_seam_nand2_1 seam_nand2_1 + PLACED ( 6900 24480 ) FS ;
    - stage_5_seam_inv_1 seam_inv_1 + PLACED ( 8280 24480 ) FS ;
    - stage_6_seam_nand2_1 seam_nand2_1 + PLACED ( 8280 27200 ) N ;
    - stage_7_seam_inv_1 seam_inv_1 + PLACED ( 8280 29920 ) FS ;
    - stage_8_seam_nand2_1 seam_nand2_1 + PLACED ( 6900 29920 ) FS ;
END COMPONENTS
END DESIGN
