"""Libas: read and write assist of a 6T SRAM on IHP SG13G2 at 1.2 V."""
