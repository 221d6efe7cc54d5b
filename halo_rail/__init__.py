"""Per-cell supply current models for IHP SG13G2, checked against ngspice."""
