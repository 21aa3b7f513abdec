"""the device study"""
