"""qclk measurements, fitting and noise budget"""
