# written by attune site from template.toml
SITE attune_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.360 ;
END attune_site
