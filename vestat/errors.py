class VestatError(Exception):
    pass
