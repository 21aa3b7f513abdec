class ZomaError(Exception):
    pass
