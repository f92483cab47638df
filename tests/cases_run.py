# ------------------------------------------------------------------
#  cases_run.py  Case collector for the Python tests
# ------------------------------------------------------------------

import sys


class Cases:
    def __init__(self, name):
        self.name = name
        self.results = []

    def __call__(self, title):
        def wrap(function):
            try:
                function()
                self.results.append((title, None))
            except Exception as error:  # reported, not raised
                self.results.append((title, f"{type(error).__name__}: {error}"))
            return function
        return wrap

    def finish(self):
        failed = [title for title, message in self.results if message]
        for title, message in self.results:
            print(f"{'FAIL' if message else 'ok  '} {title}" + (f": {message}" if message else ""))
        print(f"{self.name}: {len(self.results) - len(failed)} passed, {len(failed)} failed")
        sys.exit(1 if failed else 0)
