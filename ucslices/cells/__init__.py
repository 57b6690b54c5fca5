"""Cell generators, by cell name."""

from importlib import import_module

GENERATORS = {
    "ucml_buf": "ucml_buf",
    "ucml_dly": "ucml_dly",
    "ucml_buf2": "ucml_buf",
    "iso_lo": "iso_lo",
    "ls_up": "ls_up",
    "ucml_xor2": "ucml_xor2",
}


class Variant:
    """A generator module that draws one of several cells, chosen by name."""

    def __init__(self, module, name):
        self.module = module
        self.name = name

    def __getattr__(self, key):
        return getattr(self.module, key)

    def draw(self, template, **options):
        return self.module.draw(template, name=self.name, **options)


def generator(name):
    module = import_module(f".{GENERATORS[name]}", __name__)
    if GENERATORS[name] != name:
        return Variant(module, name)
    return module
