# deps.tcl -- install the Python packages that Tadlo imports, where they are missing.
# NumPy comes with the machine's python3; SciPy, pytest and matplotlib come from PyPI.
set need {}
foreach {module package} {numpy numpy scipy scipy pytest pytest matplotlib matplotlib} {
    if {[catch {exec python3 -c "import $module" 2>@1}]} { lappend need $package }
}
if {[llength $need]} {
    puts "deps: installing [join $need {, }]"
    exec python3 -m pip install --quiet {*}$need >@ stdout 2>@ stderr
}
