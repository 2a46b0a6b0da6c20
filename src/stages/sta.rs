// OpenSTA stage delays (being written)
