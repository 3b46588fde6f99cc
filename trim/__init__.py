"""UluTrimRef production trim."""
