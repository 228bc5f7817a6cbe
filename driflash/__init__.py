# ==============================================================================
# __init__.py  driflash characterization package
# ==============================================================================
"""Trip-point searches and measurement figures of the driflash flash ADC."""
