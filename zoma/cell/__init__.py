"""the cell half"""
