"""Flash quantizer with comparator offset DEM on IHP SG13G2."""
