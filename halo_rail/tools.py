import re
import resource

ALARM = re.compile(r"\b(warning|error)\b", re.I)


def alarm(lines):
    """The first line that a tool printed with a warning or an error in it, or None."""
    return next((line.strip() for line in lines if ALARM.search(line)), None)


def cpu_line(step, tool, corners):
    """CPU time of this process and of the tool runs that it waited for."""
    children, own = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    used = children.ru_utime + children.ru_stime
    return f"{step}: CPU {used + own.ru_utime + own.ru_stime:.1f} s ({tool} {used:.1f} s) at {corners} corners"


def root(parent, node):
    """Representative of node in a union-find forest held as {node: parent}, halving the path on the way."""
    parent.setdefault(node, node)
    while parent[node] != node:
        parent[node] = parent[parent[node]]
        node = parent[node]
    return node
