[[variant]
name = "wide"
