# Nothing but this title
