* pigota reset-phase loop, fast mode
.param fast=1
.include ac_reset.inc
.end
