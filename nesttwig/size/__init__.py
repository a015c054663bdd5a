"""Sizing of the compacted cells: size files, their width groups and the points that size them."""

from .box import (Group, Size, SizeError, cdl, component_type, load, load_file, read_cdl, sticks, types, write_back,
                  write_cdl)
