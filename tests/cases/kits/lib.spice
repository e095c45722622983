* test input: a model library with a nested section call
.lib tt
.param corner_factor=1
.include models/fet.spice
.lib lib.spice common
.endl tt

.lib common
.include 'models/common.spice'
.endl common

.lib open
.param never=1
