"""CPU time of a bench and of the processes it has waited for, printed as one of its figures."""

import resource


def cpu_minutes():
    """User and system CPU minutes of this process and of every child process it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
