# written by the hoist-charge generator, ecrl/lef.py from rules/ecrl_sky130.toml
VERSION 5.7 ;
SITE ecrl_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END ecrl_site
END LIBRARY
