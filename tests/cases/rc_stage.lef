MACRO rc_stage
  SIZE 0.960 BY 6.720 ;
END rc_stage
