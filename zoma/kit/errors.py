from zoma.errors import ZomaError


class KitError(ZomaError, RuntimeError):
    pass
