VERSION 5.7 ;
MACRO sky130_fd_sc_hd__nand2_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__nand2_1
MACRO sky130_fd_sc_hd__nand2_2
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
END sky130_fd_sc_hd__nand2_2
END LIBRARY
