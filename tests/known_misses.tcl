set known_misses {}
