* includes a file that does not exist
.include "nothing_here.spice"
