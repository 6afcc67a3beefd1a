"""Token lists that the function and Liberty readers take one token at a time."""


class Tokens:
    def __init__(self, items: list[str]):
        self.items = items
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self, expected=None):
        item = self.peek()
        if item is None or (expected is not None and item != expected):
            raise self.unexpected(item, expected)
        self.position += 1
        return item

    def unexpected(self, item, expected) -> Exception:
        raise NotImplementedError
