import os


def load_tests(loader, standard_tests, pattern):
    # python 3.11 reports an empty discovery as a pass, so an empty one fails here
    found = loader.discover(start_dir=os.path.dirname(__file__), pattern=pattern or "test*.py")
    if found.countTestCases() == 0:
        raise RuntimeError("no model tests were found")
    standard_tests.addTests(found)
    return standard_tests
