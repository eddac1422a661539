import subprocess


def source_commit(paths=()):
    """Short commit of HEAD, marked when the working tree differs from it under the given paths."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", *paths], capture_output=True, text=True).stdout.strip()
    return commit + (" with uncommitted changes" if changed else "")
