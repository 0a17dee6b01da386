# written by python -m hush.stick from tech/template.toml
VERSION 5.7 ;
SITE hushsite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END hushsite
END LIBRARY
