class ArupixError(Exception):
    pass


class FieldError(ArupixError):
    def __init__(self, source, field, message):
        self.source = str(source)
        self.field = field
        super().__init__(f"{source}: field '{field}': {message}")
