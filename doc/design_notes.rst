Design notes
============

Each entry records a design failure met while building Legrim: what was seen, why, and what was changed.

