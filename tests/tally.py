# a failed case is a listed miss with exit status 0, and whatever keeps a case from running raises


class Tally:
    def __init__(self, name):
        self.name = name
        self.run = 0
        self.misses = []

    def check(self, case, passed, detail):
        self.run += 1
        print(f"{'pass' if passed else 'MISS'} {case}: {detail}")
        if not passed:
            self.misses.append(case)

    def near(self, case, value, expected, tolerance):
        """relative tolerance; an expected zero is compared absolutely"""
        error = value - expected if expected == 0 else value / expected - 1
        self.check(case, abs(error) <= tolerance,
                   f"{value:.7g} against {expected:.7g} (error {error:+.3e}, limit {tolerance:g})")

    def refuses(self, case, call, words=(), kinds=(ValueError,)):
        try:
            result = call()
        except kinds as error:
            message = str(error)
            absent = [word for word in words if word.lower() not in message.lower()]
            detail = f"refused with {type(error).__name__} {message!r}"
            if absent:
                detail += f", which does not name {', '.join(absent)}"
            self.check(case, not absent, detail)
        except Exception as error:
            self.check(case, False, f"raised {type(error).__name__} ({error}) instead of "
                                    f"{' or '.join(kind.__name__ for kind in kinds)}")
        else:
            self.check(case, False, f"accepted, returned {result!r}")

    def summary(self):
        for case in self.misses:
            print(f"listed miss: {case}")
        print(f"{self.name}: {self.run} cases run, {self.run - len(self.misses)} passed, "
              f"{len(self.misses)} listed misses")
        return 0
