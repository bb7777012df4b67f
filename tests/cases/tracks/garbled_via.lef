VERSION 5.8 ;
Via  Via3_XX DEFAULT
  RESISTANCE  20.00 ;
  LAYER Metal3 ;
      RECT -0.145 -0.105 wide 0.105 ;
    LAYER Via3 ;
      RECT -0.095 -0.095 0.095 0.095 ;
  END Via3_XX
END LIBRARY
