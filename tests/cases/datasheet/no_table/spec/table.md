signoff stopped before the spec rows: the configuration could not be read.
