# Reader case: an include that is not a string
include = 3
