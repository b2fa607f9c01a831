from glean.liberty.header import Header, cell_arcs, cell_indices, read_header
from glean.liberty.parse import LibertyError, parse_file, parse_liberty
from glean.liberty.table import lookup, lookup_1d
from glean.liberty.writer import WriterError, write_library

__all__ = ["Header", "LibertyError", "WriterError", "cell_arcs", "cell_indices", "lookup", "lookup_1d",
           "parse_file", "parse_liberty", "read_header", "write_library"]
