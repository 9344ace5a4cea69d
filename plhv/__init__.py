"""plhv: thick-oxide standard cells for IHP SG13G2."""
