MACRO osc_pg_1
  SIZE 5.76 BY 3.78 ;
END osc_pg_1
