corner = [1]
