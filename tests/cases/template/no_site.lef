# Made-up LEF that only names the site from a macro.
VERSION 5.8 ;
MACRO nokit_cell
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END nokit_cell
END LIBRARY
