* Made-up model library whose tt section includes a file that does not exist
.lib tt
.include "absent.param"
.endl tt
