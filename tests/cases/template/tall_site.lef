# Made-up LEF whose CoreSite is taller than the reference cell.
VERSION 5.8 ;
SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.92 ;
END CoreSite
END LIBRARY
