"""Writers of the library's views: GDS through klayout.db, SPICE from intended connectivity."""
