"""Edtrak thick-oxide standard cells for SKY130"""

__version__ = "0.1.0"
