# sc1_bare layout: sc1 without its leakage dummies
set bare 1
source [file join [file dirname [info script]] sc1.tcl]
