"""Nuxio thick-oxide row cells for IHP SG13G2."""
