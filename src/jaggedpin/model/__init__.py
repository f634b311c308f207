"""The typed cell model between measurement and Liberty: what one writer writes and one reader reads
(our files and the kit's alike), in SI units."""
from .cell import (FF, Cell, LeakagePower, PgPin, Pin, PowerGroup, Table, TimingGroup, TEMPLATE_KINDS,
                   cell_from_dict, cell_to_dict, load, save, table_kind)
from .header import Header

__all__ = ["FF", "Cell", "Header", "LeakagePower", "PgPin", "Pin", "PowerGroup", "Table", "TimingGroup",
           "TEMPLATE_KINDS", "cell_from_dict", "cell_to_dict", "load", "save", "table_kind"]
