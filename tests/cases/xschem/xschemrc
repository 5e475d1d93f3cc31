# symbols under test first, then xschem's own devices for lab_pin.sym
set XSCHEM_LIBRARY_PATH $env(SLABIAS_SYMBOLS):$XSCHEM_SHAREDIR/xschem_library/devices
