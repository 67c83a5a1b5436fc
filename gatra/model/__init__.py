from gatra.sizing import nss


class ModelError(ValueError):
    pass


def checked(check, name, value):
    """value passed through one of the sizing checks (nss.number, nss.positive), failing as ModelError."""
    try:
        return check(name, value)
    except nss.SizingError as error:
        raise ModelError(str(error)) from None
