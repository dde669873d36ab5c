# ----------------------------------------------------------------------------
# readers  one reader for each kind of file the project's scripts take in:
#          ngspice logs (log), wrdata tables (table), size cards (cards)
# ----------------------------------------------------------------------------
