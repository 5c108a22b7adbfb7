MACRO cmos_stage
  SIZE 0.960 BY 6.720 ;
END cmos_stage
