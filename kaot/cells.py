from kaot.calibration.ctest import NAME as CTEST, Ctest
from kaot.chargepump.bias import NAME as BIAS, Bias
from kaot.chargepump.opamp import NAME as OPAMP, Opamp
from kaot.chargepump.sink import NAME as SINK, Sink
from kaot.chargepump.source import NAME as SOURCE, Source
from kaot.chargepump.switch import NAME as SWITCH, Switch
from kaot.chargepump.trim import NAME as TRIM, Trim
from kaot.comparator.latch import NAME as LATCH, Latch

# every built cell, with the key of its entry in the sizes file, or the keys of its entries
CELLS = {SINK: (Sink, "sink"), SOURCE: (Source, "source"), TRIM: (Trim, "trim"), CTEST: (Ctest, "ctest"),
         LATCH: (Latch, "latch"), BIAS: (Bias, "bias"), SWITCH: (Switch, ("switch", "switch_drivers"))}

# cells with a schematic and no layout yet, whose netlists are built with the others
SCHEMATICS = {OPAMP: (Opamp, "opamp")}

# the ccm_, bin_, xcp_ and ring_ subcells that the geometry check must find in each built cell
CHECKED_SUBCELLS = {name: dict(cell.checked_subcells) for name, (cell, _) in CELLS.items()}
