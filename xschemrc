# xschem settings for Tadlo's leaf cells: the project's symbols (cells/sym) first, then
# xschem's own device library (pins, labels, capacitors).
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
set netlist_type spice
