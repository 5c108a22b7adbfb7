MACRO rc_pair
  SIZE 0.960 BY 6.720 ;
END rc_pair
