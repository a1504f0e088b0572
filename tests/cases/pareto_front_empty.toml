expected = []
point = []
