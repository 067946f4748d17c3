"""Technology data of IHP SG13G2 as this library uses it: layers, rule values, templates, grids."""
