corner = "tt"
