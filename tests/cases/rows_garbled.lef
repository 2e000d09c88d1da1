# A pin rectangle with the letter O in place of a zero
VERSION 5.7 ;

MACRO case_inv
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.30 1.50 O.65 1.90 ;
    END
  END A
END case_inv

END LIBRARY
