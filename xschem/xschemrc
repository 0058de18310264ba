# ======================================================================
# xschemrc    the PDK's settings and the project's own symbols
# ======================================================================
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Cells placed inside other cells (fccomp in fcpre)
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
