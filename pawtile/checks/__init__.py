# Own layout checks
