This text is not a Liberty library.
