MACRO ls_stage_down
  SIZE 0.960 BY 6.720 ;
END ls_stage_down
