def emit(figures):
    """Print figures as 'name = value', one a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
